* cibank constraint sg13g2_sdfrbp_1/SCE-CLK/setup_rising/fall_constraint
* Every input is a PWL source whose test edges are moved by alter between trials, so the models
* load once a deck. A trial places the constrained and related threshold crossings at the
* separation under test, no earlier than the end of the power-up sequence, and judges the cell's
* own output. In bisection mode each point runs a reference trial when its reference slew changes
* and then bisects to 0.5 ps; in fixed mode each point is one trial at a set separation.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25


VDD vdd 0 1.2
VSS vss 0 0
VIN_clk_0 in_clk_0 0 PWL(0 0 1.25e-09 0 1.281e-09 1.2)
VIN_d_0 in_d_0 0 PWL(0 1.2)
VIN_reset_b_0 in_reset_b_0 0 PWL(0 0 5e-11 0 8.1e-11 1.2)
VIN_scd_0 in_scd_0 0 PWL(0 0)
VIN_sce_0 in_sce_0 0 PWL(0 1.2 1.25e-09 1.2 1.281e-09 0)
CL_q_0 out_0 0 1e-15
CL_q_n_0 q_n_0 0 2.5e-15
X0 out_0 q_n_0 in_clk_0 in_d_0 in_reset_b_0 in_scd_0 in_sce_0 vdd vss sg13g2_sdfrbp_1
VIN_clk_1 in_clk_1 0 PWL(0 0 4.5e-10 0 4.81e-10 1.2 8.500000000000001e-10 1.2 8.810000000000001e-10 0 1.25e-09 0 1.281e-09 1.2)
VIN_d_1 in_d_1 0 PWL(0 0)
VIN_reset_b_1 in_reset_b_1 0 PWL(0 0 5e-11 0 8.1e-11 1.2)
VIN_scd_1 in_scd_1 0 PWL(0 1.2)
VIN_sce_1 in_sce_1 0 PWL(0 1.2 1.25e-09 1.2 1.281e-09 0)
CL_q_1 out_1 0 1e-15
CL_q_n_1 q_n_1 0 2.5e-15
X1 out_1 q_n_1 in_clk_1 in_d_1 in_reset_b_1 in_scd_1 in_sce_1 vdd vss sg13g2_sdfrbp_1

.control
set num_threads=1
set numdgt=10
* each list ends in a spare 0 so that a one-point list is still a vector
compose constrained_ramps values (8.333333333333333e-11) 0
compose related_ramps values (1.1666666666666665e-10) 0
compose seeds values (0) 0
compose given values (0) 0
compose axis values (0) 0
compose keys values (7e-11) 0
compose steps values (1e-12) 0
compose fixed values (8e-11) 0
let mode = 1
let count = 1
let hn = 0
let hx1 = 0
let hr1 = 0
let hx2 = 0
let hr2 = 0
let t_ready = 1.25e-09
let order = 1
let trigger_con = 0
let before = 1
let f_con = 0.5
let f_rel = 0.5
let long_gap = 2e-09
let window = 4e-09
let settle = 2
let margin = 1e-11
let push = 0.1
let half = 5e-13
let bracket = 3.2e-11
let max_widen = 8
* state, made in the const plot before the first transient so that it outlives every tran plot
let k = 0
let key = -1
let rc = 0
let rr = 0
let step = 0
let sep = 0
let seed = 0
let r_trig = 0
let r_other = 0
let f_trig = 0
let t_trig = 0
let t_other = 0
let a_con = 0
let a_rel = 0
let a_alt = 0
let a_trig = 0
let a_last = 0
let t_con = 0
let t_con_end = 0
let t_rel = 0
let t_rel_end = 0
let judge_end = 0
let stop = 0
let tend = 0
let pass = 0
let lo = 0
let hi = 0
let lo_known = 0
let hi_known = 0
let passes = 0
let fails = 0
let width = 0
let narrow = 0
let probe = 0
let done = 0
let value = 0
let trials = 0
let widenings = 0
let aborts = 0
let refmax = 0
let reference0 = 0
let t_lim0 = 0
let crossing0 = 0
let reference1 = 0
let t_lim1 = 0
let crossing1 = 0
while k < count
  let rc = constrained_ramps[k]
  let rr = related_ramps[k]
  let step = steps[k]
  echo cibank_point $&k

  * reference trial, the other edge long before or after the trigger edge
  if keys[k] ne key
    let r_trig = trigger_con * rc + (1 - trigger_con) * rr
    let r_other = trigger_con * rr + (1 - trigger_con) * rc
    let f_trig = trigger_con * f_con + (1 - trigger_con) * f_rel
    if before eq 1
      let t_other = t_ready
      let t_trig = t_ready + r_other + long_gap
    else
      let t_trig = t_ready
      let t_other = t_ready + r_trig + window + 2 * margin
    end
    let a_trig = t_trig + f_trig * r_trig
    let stop = a_trig + window
    let t_con = trigger_con * t_trig + (1 - trigger_con) * t_other
    let t_rel = trigger_con * t_other + (1 - trigger_con) * t_trig
    let t_con_end = t_con + rc
    let t_rel_end = t_rel + rr
alter @vin_clk_0[pwl] = [ 0 0 $&t_rel 0 $&t_rel_end 1.2 ]
alter @vin_sce_0[pwl] = [ 0 1.2 $&t_con 1.2 $&t_con_end 0 ]
alter @vin_clk_1[pwl] = [ 0 0 4.5e-10 0 4.81e-10 1.2 8.500000000000001e-10 1.2 8.810000000000001e-10 0 $&t_rel 0 $&t_rel_end 1.2 ]
alter @vin_sce_1[pwl] = [ 0 1.2 $&t_con 1.2 $&t_con_end 0 ]
  let tran_tmax = step * 0.9999
  tran $&step $&stop 0 $&tran_tmax
    meas tran m_start0 find v(out_0) at=$&t_ready
    meas tran m_ref0 when v(out_0)=0.6 rise=1 td=$&t_ready
    let reference0 = m_ref0 - a_trig
    if abs(m_start0 - 0) gt 0.12
      echo Error: point $&k reference trial, Q of instance 0 is at $&m_start0 V and not 0 V when the test edges start
      quit
    end
    if reference0 le 0
      echo Error: point $&k reference trial, Q of instance 0 moves $&reference0 s after the trigger
      quit
    end
    let refmax = reference0
    meas tran m_start1 find v(out_1) at=$&t_ready
    meas tran m_ref1 when v(out_1)=0.6 fall=1 td=$&t_ready
    let reference1 = m_ref1 - a_trig
    if abs(m_start1 - 1.2) gt 0.12
      echo Error: point $&k reference trial, Q of instance 1 is at $&m_start1 V and not 1.2 V when the test edges start
      quit
    end
    if reference1 le 0
      echo Error: point $&k reference trial, Q of instance 1 moves $&reference1 s after the trigger
      quit
    end
    let refmax = refmax + (reference1 gt refmax) * (reference1 - refmax)
    destroy all
    let key = keys[k]
  end

  let aborts = 0
  if mode eq 0
    * seed from the given list, else extrapolated from the points before
    if given[k] eq 1
      let seed = seeds[k]
    else
      if hn eq 0
        echo Error: point $&k has neither a seed nor a point before it
        quit
      end
      let seed = hr1
      if hn ge 2
        let seed = hr1 + (hr1 - hr2) * (axis[k] - hx1) / (hx1 - hx2)
      end
    end
    let seed = floor(seed / half + 0.5) * half
    let lo = seed - bracket
    let hi = seed + bracket
    let lo_known = 0
    let hi_known = 0
    let passes = 0
    let fails = 0
    let width = 2 * bracket
    let trials = 0
    let widenings = 0
    let done = 0
  else
    let sep = fixed[k]
    let done = 0
  end

  * probe 0 is a midpoint, 1 the low end and 2 the high end of the bracket. An end is tried once
  * the bracket is closed or three midpoints in a row went its way.
  while done eq 0
    if mode eq 0
      let narrow = (hi - lo) lt (1.5 * half)
      let probe = 0
      if hi_known eq 0
        if (narrow + (fails ge 3)) gt 0
          let probe = 2
        end
      end
      if probe eq 0
        if lo_known eq 0
          if (narrow + (passes ge 3)) gt 0
            let probe = 1
          end
        end
      end
      let sep = (lo + hi) / 2
      if probe eq 1
        let sep = lo
      end
      if probe eq 2
        let sep = hi
      end
      if (narrow * lo_known * hi_known) eq 1
        let done = 1
      end
    end

    if done eq 0
      let a_rel = t_ready + f_rel * rr
      let a_alt = t_ready + f_con * rc + order * sep
      let a_rel = a_rel + (a_alt gt a_rel) * (a_alt - a_rel)
      let a_con = a_rel - order * sep
      let t_con = a_con - f_con * rc
      let t_rel = a_rel - f_rel * rr
      let t_con_end = t_con + rc
      let t_rel_end = t_rel + rr
      let a_trig = trigger_con * a_con + (1 - trigger_con) * a_rel
      let a_last = a_con + (a_rel gt a_con) * (a_rel - a_con)
      let judge_end = a_last + settle * refmax
      let stop = judge_end + margin
      let t_lim0 = a_trig + (1 + push) * reference0
      let t_lim1 = a_trig + (1 + push) * reference1
alter @vin_clk_0[pwl] = [ 0 0 $&t_rel 0 $&t_rel_end 1.2 ]
alter @vin_sce_0[pwl] = [ 0 1.2 $&t_con 1.2 $&t_con_end 0 ]
alter @vin_clk_1[pwl] = [ 0 0 4.5e-10 0 4.81e-10 1.2 8.500000000000001e-10 1.2 8.810000000000001e-10 0 $&t_rel 0 $&t_rel_end 1.2 ]
alter @vin_sce_1[pwl] = [ 0 1.2 $&t_con 1.2 $&t_con_end 0 ]
  let tran_tmax = step * 0.9999
  tran $&step $&stop 0 $&tran_tmax
      let tend = time[length(time) - 1]
      if tend lt judge_end
        echo Error: point $&k transient at separation $&sep ended at $&tend before $&judge_end
        quit
      end
      if tend lt (stop - 0.5 * margin)
        let aborts = aborts + 1
      end
      let pass = 1
      meas tran m_at0 find v(out_0) at=$&t_lim0
      meas tran m_hold0 min v(out_0) from=$&t_lim0 to=$&judge_end
      meas tran m_end0 find v(out_0) at=$&judge_end
      let pass = pass * (m_at0 ge 0.6) * (m_hold0 ge 0.6) * (m_end0 ge 1.08)
      meas tran m_at1 find v(out_1) at=$&t_lim1
      meas tran m_hold1 max v(out_1) from=$&t_lim1 to=$&judge_end
      meas tran m_end1 find v(out_1) at=$&judge_end
      let pass = pass * (m_at1 le 0.6) * (m_hold1 le 0.6) * (m_end1 le 0.12)
      if mode eq 1
        meas tran m_cross0 when v(out_0)=0.6 rise=1 td=$&t_ready
        let crossing0 = m_cross0 - a_trig
        meas tran m_cross1 when v(out_1)=0.6 fall=1 td=$&t_ready
        let crossing1 = m_cross1 - a_trig
      end
      destroy all
    end

    * bisection step, widening only when both ends of the bracket agree
    if mode eq 0
      if done eq 0
        let trials = trials + 1
        if probe eq 0
          if pass eq 1
            let hi = sep
            let hi_known = 1
            let passes = passes + 1
          else
            let lo = sep
            let lo_known = 1
            let fails = fails + 1
          end
        end
        if probe eq 1
          if pass eq 1
            let hi = lo
            let hi_known = 1
            let lo = lo - width
            let width = 2 * width
            let passes = 0
            let fails = 0
            let widenings = widenings + 1
          else
            let lo_known = 1
          end
        end
        if probe eq 2
          if pass eq 1
            let hi_known = 1
          else
            let lo = hi
            let lo_known = 1
            let hi = hi + width
            let width = 2 * width
            let passes = 0
            let fails = 0
            let widenings = widenings + 1
          end
        end
        if widenings gt max_widen
          echo Error: point $&k bisection did not close after $&widenings widenings, bracket $&lo to $&hi
          quit
        end
      end
    else
      let done = 1
    end
  end

  if mode eq 0
    let value = hi
    print value
    print reference0
    print reference1
    print trials
    print widenings
    let hx2 = hx1
    let hr2 = hr1
    let hx1 = axis[k]
    let hr1 = value
    let hn = hn + 1
  else
    print pass
    print crossing0
    print crossing1
  end
  print aborts
  let k = k + 1
end
echo cibank_done
.endc
.end
