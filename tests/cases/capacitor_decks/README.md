# Constraint decks with capacitor loads

These two decks were rendered by the constraint deck renderer at the typical corner before outputs could be given a pi load. The unit tests render the same decks again and compare them byte for byte, so a capacitor-only load keeps the text that the cache of the cell library is keyed on.

| Deck | Table | Mode | Points | Loads |
|---|---|---|---|---|
| `dfrbpq_setup_rise.sp` | sg13g2_dfrbpq_1 D setup_rising rise_constraint | bisection | D slews of 40 and 90 ps at a CLK slew of 60 ps, the first seeded at 120 ps | 1 fF on Q |
| `sdfrbp_sce_setup_fall.sp` | sg13g2_sdfrbp_1 SCE setup_rising fall_constraint | fixed | SCE slew 50 ps, CLK slew 70 ps, separation 80 ps, 1 ps step | 1 fF on Q, 2.5 fF on Q_N |

Both use a power-up slew of 18.6 ps and the default constraint method.
