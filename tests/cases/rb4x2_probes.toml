# Probe points of the rb4x2 reference: points that `cibank reference --probes` runs after the
# unseen points of rb4x2/unseen.toml, each where a finding showed that the drawn points leave part
# of a table unjudged. No table, fit or refinement reads this file.

# The first interval of the Q[k] load axis at a slow OE_N edge, where the enable delay of Q[0]
# bends between the grid's loads; every drawn delay point carries 56 fF or more.
[[delay]]
place = "first_load_interval"
slew_ps = 2200
load_ff = 8

# The first intervals of the slew and load axes at a fast OE_N edge, where read_port_0 is the
# near-end sink of the OE_N tree and its enable stage reads the composed TE_B slew.
[[delay]]
place = "first_slew_and_load_interval"
slew_ps = 30
load_ff = 8
