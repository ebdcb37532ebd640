* sg13g2_dfrbpq_1 setup separations at a 1 ps step
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 ramp=100.5p cload=10f tclk=1800p sep=100p tdfall=3000p

VDD vdd 0 'vdd'
VSS vss 0 0
VRESET reset_b 0 PWL(0 0 100p 0 200p 'vdd')
VCLK clk 0 PWL(0 0 'tclk' 0 'tclk+ramp' 'vdd')
VD d 0 PWL(0 0 'tclk-sep' 0 'tclk-sep+ramp' 'vdd' 'tdfall' 'vdd' 'tdfall+ramp' 0)
X1 q clk d reset_b vdd vss sg13g2_dfrbpq_1
CL q 0 'cload'

.control
set num_threads=1
* each list ends in a spare 0 so that a one-point list is still a vector
compose separations values 93p 95p 100p 0
compose stops values 2500p 3200p 2200p 0
compose steps values 1p 1p 1p 0
let i = 0
while i < 3
  let v = separations[i]
  alterparam sep = $&v
  let stop = stops[i]
  let step = steps[i]
  reset
  echo cibank_point $&i
  tran $&step $&stop
  meas tran q_cross when v(q)=0.6 rise=1
  let i = i + 1
end
echo cibank_done
.endc
.end
