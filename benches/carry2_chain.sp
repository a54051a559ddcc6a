* carry2_chain: four gisel_carry2_1 in the self-clocked chain of gisel_adder8, ripple and shortest CLK low time

.param vdd=3.0

* With the default truncation tolerance, no figure of this bench moved by more than 1 ps or 1 % against
* trtol=1 on the stage's schematic at tt_027C_3v00, and the run took two thirds of the time.
.option method=gear reltol=1e-4 trtol=7 chgtol=1e-16

* CLK high time of each addition, and the bracket and resolution of the search of the low time, in ns
.param high_ns=5 first_ns=0.5 last_ns=6 resolution_ns=0.05
.csparam high_ns={high_ns}
.csparam first_ns={first_ns}
.csparam last_ns={last_ns}
.csparam resolution_ns={resolution_ns}

* supply
vvdd vdd 0 {vdd}

* block CLK, which each trial sets, through the clock buffer that drives CLK of all four stages
vclk_in clk_in 0 pwl(0 0 1 0)
xclk clk_in 0 0 vdd vdd clk gisel_buf_4

* Operands 0x55 and 0xAA, so that every stage sees a1 b1 a0 b0 = 0 1 1 0 and its carry-in decides.
* Only bit 0 of B changes, to 0xAB in the second addition, while CLK is low; each trial sets it. The
* complements are ideal levels, since the block's input inverters are not part of this bench.
va1 a1 0 0
va1_n a1_n 0 {vdd}
vb1 b1 0 {vdd}
vb1_n b1_n 0 0
va0 a0 0 {vdd}
va0_n a0_n 0 0
vb0 b0 0 0
vb0_n b0_n 0 {vdd}
vb0_first b0_first 0 pwl(0 0 1 0)
vb0_first_n b0_first_n 0 pwl(0 {vdd} 1 {vdd})

* stage 0: carry-in from a tielo and a tiehi, and EN from a tiehi of its own, as in the block
xci_lo ci0 0 0 vdd vdd gisel_tielo_1
xci_n_hi ci0_n 0 0 vdd vdd gisel_tiehi_1
xen_hi en0 0 0 vdd vdd gisel_tiehi_1
xs0 a1 b1 a0 b0_first ci0 a1_n b1_n a0_n b0_first_n ci0_n clk en0 0 0 vdd vdd co0 co0_n gisel_carry2_1

* stages 1 to 3, each with its carry pair and its EN from the stage below
xs1 a1 b1 a0 b0 co0 a1_n b1_n a0_n b0_n co0_n clk en1 0 0 vdd vdd co1 co1_n gisel_carry2_1
xs2 a1 b1 a0 b0 co1 a1_n b1_n a0_n b0_n co1_n clk en2 0 0 vdd vdd co2 co2_n gisel_carry2_1
xs3 a1 b1 a0 b0 co2 a1_n b1_n a0_n b0_n co2_n clk en3 0 0 vdd vdd co3 co3_n gisel_carry2_1
xfwd1 co0 co0_n 0 0 vdd vdd en1 gisel_nand2_1
xfwd2 co1 co1_n 0 0 vdd vdd en2 gisel_nand2_1
xfwd3 co2 co2_n 0 0 vdd vdd en3 gisel_nand2_1

* The rest of each carry line's block loads below the last stage: a full adder's carry input, on both
* lines so that both carry the heavier load, whose COUT drives the next full adder's 11 fF, and 5 fF of
* wire.
xfa0 vdd 0 co0 0 0 vdd vdd fa0_cout fa0_sum gisel_fa_1
xfa0_n vdd 0 co0_n 0 0 vdd vdd fa0_n_cout fa0_n_sum gisel_fa_1
xfa1 vdd 0 co1 0 0 vdd vdd fa1_cout fa1_sum gisel_fa_1
xfa1_n vdd 0 co1_n 0 0 vdd vdd fa1_n_cout fa1_n_sum gisel_fa_1
xfa2 vdd 0 co2 0 0 vdd vdd fa2_cout fa2_sum gisel_fa_1
xfa2_n vdd 0 co2_n 0 0 vdd vdd fa2_n_cout fa2_n_sum gisel_fa_1
cfa0_cout fa0_cout 0 11f
cfa0_n_cout fa0_n_cout 0 11f
cfa1_cout fa1_cout 0 11f
cfa1_n_cout fa1_n_cout 0 11f
cfa2_cout fa2_cout 0 11f
cfa2_n_cout fa2_n_cout 0 11f
cwire0 co0 0 5f
cwire0_n co0_n 0 5f
cwire1 co1 0 5f
cwire1_n co1_n 0 5f
cwire2 co2 0 5f
cwire2_n co2_n 0 5f

* The last stage's pair drives DONE, the block's carry-out inverter on each line and 5 fF of wire. The
* block's outputs DONE, CO and CO_N carry 10 fF each.
xdone co3 co3_n 0 0 vdd vdd done gisel_nand2_1
xout co3 0 0 vdd vdd out_n gisel_inv_2
xout_n co3_n 0 0 vdd vdd out gisel_inv_2
cdone done 0 10f
cout out 0 10f
cout_n out_n 0 10f
cwire3 co3 0 5f
cwire3_n co3_n 0 5f

.control
set num_threads=1
* every value that the runs set is made here, in the constant plot, so that it outlives each run's plot
let supply = @vvdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let mark = 0.8 * supply
let ramp = 0.2e-9
let settle = 20e-12
let start = 1e-9
let high_time = high_ns * 1e-9
let most_trials = 12
let total = 0
let trials = 0
let status = 0
let lo = first_ns
let hi = last_ns
let trial = last_ns
let passed = 0
let void = 0
let low_time = 0
let t_from = 0
let t_at = 0
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
let c5 = 0
let c6 = 0
let c7 = 0
let c8 = 0
let c9 = 0
let c10 = 0
let change1 = 0
let change2 = 0
let change3 = 0
let change4 = 0
let t_rise = vector(3)
let t_fall = vector(3)
let t_judge = vector(3)
let stop = 0
let addition = 0
let stage = 0
let carry = 0
let v_fall = 0
let m_other = 0
let v_done = 0
let v_en = 0
let v_out = 0
let t_mark = 0
let en_mark = 0
let t_last = 0
let t_done = 0
let en_trial = 0
let en_found = -1
let t_up = 0
let ready = 0
let predicted = 0
let slowest_ripple = -1
let slowest_done = -1
let fired = vector(4)
let fired[0] = 0
let fired[1] = 0
let fired[2] = 0
let fired[3] = 0

* trials: the long end of the bracket first, which must pass, then the short end that it predicts, which
* must not, then a step above that and halving
while status eq 0
  let low_time = trial * 1e-9

  * three additions: 0x55 + 0xAA, 0x55 + 0xAB, 0x55 + 0xAA, each after a CLK low time of the trial's length
  let t_rise[0] = start
  let t_fall[0] = t_rise[0] + high_time
  let t_rise[1] = t_fall[0] + low_time
  let t_fall[1] = t_rise[1] + high_time
  let t_rise[2] = t_fall[1] + low_time
  let t_fall[2] = t_rise[2] + high_time
  let stop = t_fall[2]
  let t_judge[0] = t_fall[0] - ramp / 2 - settle
  let t_judge[1] = t_fall[1] - ramp / 2 - settle
  let t_judge[2] = stop - settle
  let c1 = t_rise[0] - ramp / 2
  let c2 = t_rise[0] + ramp / 2
  let c3 = t_fall[0] - ramp / 2
  let c4 = t_fall[0] + ramp / 2
  let c5 = t_rise[1] - ramp / 2
  let c6 = t_rise[1] + ramp / 2
  let c7 = t_fall[1] - ramp / 2
  let c8 = t_fall[1] + ramp / 2
  let c9 = t_rise[2] - ramp / 2
  let c10 = t_rise[2] + ramp / 2
  alter @vclk_in[pwl] = [ 0 0 $&c1 0 $&c2 $&supply $&c3 $&supply $&c4 0 $&c5 0 $&c6 $&supply $&c7 $&supply $&c8 0 $&c9 0 $&c10 $&supply ]

  * B's bit 0 changes half way through each low time, in 0.1 ns
  let change1 = t_fall[0] + low_time / 2 - 50e-12
  let change2 = change1 + 100e-12
  let change3 = t_fall[1] + low_time / 2 - 50e-12
  let change4 = change3 + 100e-12
  alter @vb0_first[pwl] = [ 0 0 $&change1 0 $&change2 $&supply $&change3 $&supply $&change4 0 ]
  alter @vb0_first_n[pwl] = [ 0 $&supply $&change1 $&supply $&change2 0 $&change3 0 $&change4 $&supply ]

  tran 5p $&stop 0 50p
  let trials = trials + 1
  let total = total + 1

  * every stage right in every addition: the output that must fall (CO on a carry of 0, CO_N on 1)
  * below 10 % of the supply at the end, the other above 90 % from the CLK rise on; and DONE below 10 %
  * at the second and third CLK rise
  let passed = 1
  let void = 0
  let en_trial = 0
  let addition = 0
  while addition lt 3
    let carry = addition eq 1
    let stage = 0
    while stage lt 4
      let v_fall = -1
      let m_other = -1
      let t_from = t_rise[$&addition]
      let t_at = t_judge[$&addition]
      if carry
        meas tran v_fall find v(co{$&stage}_n) at=$&t_at
        meas tran m_other min v(co{$&stage}) from=$&t_from to=$&t_at
      else
        meas tran v_fall find v(co{$&stage}) at=$&t_at
        meas tran m_other min v(co{$&stage}_n) from=$&t_from to=$&t_at
      end
      if (v_fall eq -1) or (m_other eq -1)
        let void = 1
      end
      if (v_fall ge low) or (m_other le high)
        let passed = 0
        echo wrong decision of stage $&stage in addition $&addition: falling output at $&v_fall V and the other down to $&m_other V
      end
      let stage = stage + 1
    end
    if addition gt 0
      let v_done = -1
      let t_at = t_rise[$&addition]
      meas tran v_done find v(done) at=$&t_at
      if (v_done eq -1)
        let void = 1
      end
      if v_done ge low
        let passed = 0
        echo DONE at $&v_done when CLK rises for addition $&addition
      end

      * the highest EN of stages 1 to 3 at this CLK rise
      let stage = 1
      while stage lt 4
        let v_en = -1
        meas tran v_en find v(en{$&stage}) at=$&t_at
        if v_en gt en_trial
          let en_trial = v_en
        end
        let stage = stage + 1
      end
    end
    let addition = addition + 1
  end

  * In a passing trial, a stage of 1 to 3 fires early if its EN stands above half the supply at the
  * CLK rise, if its falling output is not above 80 % of the supply then, or if EN is still below half
  * the supply when that output falls through 80 %.
  if passed and (void eq 0)
    let addition = 0
    while addition lt 3
      let carry = addition eq 1
      let t_from = t_rise[$&addition]
      let stage = 1
      while stage lt 4
        let v_en = -1
        let v_out = -1
        meas tran v_en find v(en{$&stage}) at=$&t_from
        if carry
          meas tran v_out find v(co{$&stage}_n) at=$&t_from
        else
          meas tran v_out find v(co{$&stage}) at=$&t_from
        end
        if (v_en ge half) or (v_out lt mark)
          let fired[$&stage] = 1
        else
          let t_mark = -1
          let en_mark = -1
          if carry
            meas tran t_mark when v(co{$&stage}_n)=$&mark fall=1 from=$&t_from
          else
            meas tran t_mark when v(co{$&stage})=$&mark fall=1 from=$&t_from
          end
          if t_mark eq -1
            let void = 1
          else
            meas tran en_mark find v(en{$&stage}) at=$&t_mark
            if (en_mark eq -1)
              let void = 1
            end
            if en_mark lt half
              let fired[$&stage] = 1
            end
          end
        end
        let stage = stage + 1
      end
      let addition = addition + 1
    end
  end

  * the reference trial: CLK to the last carry and to DONE, the slowest of the three additions
  if passed and (void eq 0) and (trials eq 1)
    let addition = 0
    while addition lt 3
      let carry = addition eq 1
      let t_from = t_rise[$&addition]
      let t_last = -1
      let t_done = -1
      if carry
        meas tran t_last when v(co3_n)=$&half fall=1 from=$&t_from
      else
        meas tran t_last when v(co3)=$&half fall=1 from=$&t_from
      end
      meas tran t_done when v(done)=$&half rise=1 from=$&t_from
      if (t_last eq -1) or (t_done eq -1)
        let void = 1
      end
      if t_last - t_from gt slowest_ripple
        let slowest_ripple = t_last - t_from
      end
      if t_done - t_from gt slowest_done
        let slowest_done = t_done - t_from
      end
      let addition = addition + 1
    end

    * and the low time after which, in its first precharge, DONE is below 10 % of the supply and every
    * CO that fell is back above 90 %
    let t_from = t_fall[0]
    let t_up = -1
    meas tran t_up when v(done)=$&low fall=1 from=$&t_from
    let ready = t_up
    let stage = 0
    while stage lt 4
      let t_up = -1
      meas tran t_up when v(co{$&stage})=$&high rise=1 from=$&t_from
      if (t_up eq -1) or (ready eq -1)
        let void = 1
      end
      if t_up gt ready
        let ready = t_up
      end
      let stage = stage + 1
    end
    let predicted = (ready - t_from) * 1e9
  end
  destroy all
  echo trial number $&trials low $&trial passed $&passed highest_en $&en_trial

  if void
    let status = 3
    break
  end
  if trials eq 1
    if passed eq 0
      let status = 2
      break
    end
    let hi = trial
    let en_found = en_trial

    * The precharge of every shorter trial follows the reference trial's until CLK rises, so the short end
    * is half a step under the low time that the reference trial gives, and the next trial a step above it.
    let trial = predicted - resolution_ns / 2
    if trial lt first_ns
      let trial = first_ns
    end
    echo predicted low $&predicted
  else
    if passed
      let hi = trial
      let en_found = en_trial
    else
      let lo = trial
    end
    if (trials eq 2) and passed
      let status = 4
      break
    end
    * a bracket of one step closes, whatever the rounding of its ends
    if hi - lo le resolution_ns + 1e-6
      let status = 1
      break
    end
    if trials ge most_trials
      let status = 5
      break
    end
    let trial = (lo + hi) / 2
    if (trials eq 2) and (lo + resolution_ns lt trial)
      let trial = lo + resolution_ns
    end
  end
end

echo search status $&status passing $&hi failing $&lo trials $&trials
echo transients $&total
if (slowest_ripple gt 0) and (slowest_done gt 0)
  let ripple_ns = slowest_ripple * 1e9
  let done_ns = slowest_done * 1e9
  let early = fired[1] + fired[2] + fired[3]
  print ripple_ns
  print done_ns
  print early
else
  echo no ripple: the long end of the bracket did not pass or lost a measure
end
if status eq 1
  let low_ns = hi
  let en_v = en_found
  print low_ns
  print en_v
else
  echo no low time: the search ended with status $&status
end
.endc
.end
