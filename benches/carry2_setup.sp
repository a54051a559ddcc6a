* carry2_setup: latest split of the carry pair against EN that a later gisel_carry2_1 still decides right on

.param vdd=3.0

* With the default truncation tolerance, no figure of this bench moved by more than 1 ps against
* trtol=1 on the stage's schematic at tt_027C_3v00, and the run took half the time.
.option method=gear reltol=1e-4 trtol=7 chgtol=1e-16

* supply
vvdd vdd 0 {vdd}

* one-LSB patterns of bits 1 and 0 that are searched, all four unless a shorter run is asked for
.param patterns=4
.csparam patterns={patterns}

* data pins of both stages at one one-LSB pattern, which each search sets
va1 a1 0 0
va1_n a1_n 0 {vdd}
vb1 b1 0 {vdd}
vb1_n b1_n 0 0
va0 a0 0 {vdd}
va0_n a0_n 0 0
vb0 b0 0 0
vb0_n b0_n 0 {vdd}
vci ci 0 0
vci_n ci_n 0 {vdd}

* block CLK, rising in 0.2 ns, through the clock buffer that drives CLK of all four stages
vclk_in clk_in 0 pwl(0 0 0.5n 0 0.7n {vdd})
xclk clk_in 0 0 vdd vdd clk gisel_buf_4

* first stage with EN from its own tie cell, and the forwarding NAND that drives EN of the second
xen en 0 0 vdd vdd gisel_tiehi_1
xfirst a1 b1 a0 b0 ci a1_n b1_n a0_n b0_n ci_n clk en 0 0 vdd vdd co co_n gisel_carry2_1
xfwd co co_n 0 0 vdd vdd en2 gisel_nand2_1

* the rest of the first stage's block loads: the second stage's CI pair, as a copy of that stage
* enabled with it, a full adder's carry input on each line, whose COUT drives the next full adder's
* 11 fF, and 5 fF of wire
xload a1 b1 a0 b0 co a1_n b1_n a0_n b0_n co_n clk en2 0 0 vdd vdd load_co load_co_n gisel_carry2_1
xfa vdd 0 co 0 0 vdd vdd fa_cout fa_sum gisel_fa_1
xfa_n vdd 0 co_n 0 0 vdd vdd fa_n_cout fa_n_sum gisel_fa_1
cfa_cout fa_cout 0 11f
cfa_n_cout fa_n_cout 0 11f
cwire co 0 5f
cwire_n co_n 0 5f

* The second stage takes its carry pair from sources that each trial sets: both lines high, and the
* line that falls in the first stage falling with its slew, late by the trial's added split time.
vci2 ci2 0 pwl(0 {vdd} 1 {vdd})
vci2_n ci2_n 0 pwl(0 {vdd} 1 {vdd})

* second stage, on the block CLK and enabled by an ideal copy of the NAND's output, since the copy of it
* above already loads the NAND, and with the block loads of its carry pair as capacitance
een2 en2_copy 0 en2 0 1
xsecond a1 b1 a0 b0 ci2 a1_n b1_n a0_n b0_n ci2_n clk en2_copy 0 0 vdd vdd co2 co2_n gisel_carry2_1
cout co2 0 24f
cout_n co2_n 0 24f

* the block's fourth stage on the clock buffer, precharged, with its EN low and its carry pair high
xidle 0 vdd vdd 0 vdd vdd 0 0 vdd vdd clk 0 0 0 vdd vdd idle_co idle_co_n gisel_carry2_1

.control
set num_threads=1
* every value that the runs set is made here, in the constant plot, so that it outlives each run's plot
let supply = @vvdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let first_ps = 0
let last_ps = 1000
let resolution_ps = 5
let most_trials = 16
let smallest = 1e9
let forward = 0
let closed = 0
let faults = 0
let total = 0
let pattern = 0
let sense = 0
let bit_a1 = 0
let bit_a0 = 0
let v_a1 = 0
let v_a0 = 0
let n_a1 = 0
let n_a0 = 0
let v_ci = 0
let n_ci = 0
let lo = 0
let hi = 0
let trial = 0
let trials = 0
let status = 0
let lead = 0
let ramp = 0
let split = 0
let begin = 0
let finish = 0
let stop = 0
let judge = 0
let measured = 0
let first_ok = 0
let passed = 0
let t_co = 0
let t_hi = 0
let t_lo = 0
let t_en2 = 0
let first_right = 0
let first_other = 0
let v_right = 0
let m_other = 0
let seeded = 0
let have_lo = 0
let have_hi = 0
let seed_lo = vector(2)
let seed_lo[0] = -1
let seed_lo[1] = -1
let seed_hi = vector(2)

* the one-LSB patterns of bits 1 and 0, each with the carry low and high
while pattern lt patterns
  let bit_a1 = floor(pattern / 2)
  let bit_a0 = pattern % 2
  let v_a1 = bit_a1 * supply
  let v_a0 = bit_a0 * supply
  let n_a1 = supply - v_a1
  let n_a0 = supply - v_a0
  alter @va1[dc] = $&v_a1
  alter @vb1[dc] = $&n_a1
  alter @va1_n[dc] = $&n_a1
  alter @vb1_n[dc] = $&v_a1
  alter @va0[dc] = $&v_a0
  alter @vb0[dc] = $&n_a0
  alter @va0_n[dc] = $&n_a0
  alter @vb0_n[dc] = $&v_a0

  let sense = 0
  while sense lt 2
    let v_ci = sense * supply
    let n_ci = supply - v_ci
    alter @vci[dc] = $&v_ci
    alter @vci_n[dc] = $&n_ci

    * reference run: the first stage's split, its slew and the NAND's rise
    alter @vci2[pwl] = [ 0 $&supply 1 $&supply ]
    alter @vci2_n[pwl] = [ 0 $&supply 1 $&supply ]
    tran 5p 6n 0 50p
    let t_co = -1
    let t_hi = -1
    let t_lo = -1
    let t_en2 = -1
    let first_right = -1
    let first_other = -1
    if sense
      meas tran first_right find v(co_n) at=5.9n
      meas tran first_other find v(co) at=5.9n
      meas tran t_co when v(co_n)=$&half fall=1
      meas tran t_hi when v(co_n)=$&high fall=1
      meas tran t_lo when v(co_n)=$&low fall=1
    else
      meas tran first_right find v(co) at=5.9n
      meas tran first_other find v(co_n) at=5.9n
      meas tran t_co when v(co)=$&half fall=1
      meas tran t_hi when v(co)=$&high fall=1
      meas tran t_lo when v(co)=$&low fall=1
    end
    meas tran t_en2 when v(en2)=$&half rise=1
    destroy all
    let total = total + 1
    let measured = (t_co gt 0) and (t_hi gt 0) and (t_lo gt 0) and (t_en2 gt 0)
    let first_ok = (first_right lt low) and (first_other gt high)
    let lead = (t_en2 - t_co) * 1e12
    let ramp = (t_lo - t_hi) / 0.8

    * Trials: the bracket's near end first, which must pass, then its far end, which must not, then halve.
    * A sense that a pattern before closed starts from that search's last bracket instead, and falls back
    * to the near or the far end where that bracket does not hold.
    let seeded = seed_lo[$&sense] ge 0
    let lo = first_ps
    let hi = last_ps
    let have_lo = 0
    let have_hi = 0
    let trial = first_ps
    if seeded
      let trial = seed_lo[$&sense]
    end
    let trials = 0
    let status = 0
    if (measured eq 0) or (first_ok eq 0)
      let status = 3
    end
    while status eq 0
      let split = t_co + trial * 1e-12
      let begin = split - ramp / 2
      let finish = split + ramp / 2
      let stop = split + 3e-9
      let judge = stop - 20e-12
      if sense
        alter @vci2[pwl] = [ 0 $&supply 1 $&supply ]
        alter @vci2_n[pwl] = [ 0 $&supply $&begin $&supply $&finish 0 ]
      else
        alter @vci2[pwl] = [ 0 $&supply $&begin $&supply $&finish 0 ]
        alter @vci2_n[pwl] = [ 0 $&supply 1 $&supply ]
      end
      tran 5p $&stop 0 50p
      let v_right = -1
      let m_other = -1
      if sense
        meas tran v_right find v(co2_n) at=$&judge
        meas tran m_other min v(co2) from=0 to=$&judge
      else
        meas tran v_right find v(co2) at=$&judge
        meas tran m_other min v(co2_n) from=0 to=$&judge
      end
      destroy all
      let trials = trials + 1
      let total = total + 1
      if (v_right eq -1) or (m_other eq -1)
        let status = 3
        break
      end
      let passed = (v_right lt low) and (m_other gt high)

      if passed
        let lo = trial
        let have_lo = 1
        if trial eq last_ps
          let status = 4
          break
        end
      else
        let hi = trial
        let have_hi = 1
        if trial eq first_ps
          let status = 2
          break
        end
      end
      if have_lo eq 0
        let trial = first_ps
      else
        if have_hi eq 0
          if seeded and (trial eq seed_lo[$&sense])
            let trial = seed_hi[$&sense]
          else
            let trial = last_ps
          end
        else
          if hi - lo le resolution_ps
            let status = 1
            break
          end
          if trials ge most_trials
            let status = 5
            break
          end
          let trial = floor((lo + hi) / 2)
        end
      end
    end
    if status eq 1
      let seed_lo[$&sense] = lo
      let seed_hi[$&sense] = hi
    end

    echo search pattern $&pattern sense $&sense status $&status passing $&lo failing $&hi trials $&trials forward $&lead
    if status eq 1
      let closed = closed + 1
    end
    if ((status eq 1) or (status eq 4)) and (lo lt smallest)
      let smallest = lo
      let forward = lead
    end
    if (status eq 2) or (status eq 3) or (status eq 5)
      let faults = faults + 1
    end
    let sense = sense + 1
  end
  let pattern = pattern + 1
end

echo transients $&total
if (faults eq 0) and (closed gt 0)
  let margin_ps = smallest
  let forward_ps = forward
  let latest_ps = smallest - forward
  print margin_ps
  print forward_ps
  print latest_ps
else
  echo no margin: $&faults searches failed and $&closed closed
end
.endc
.end
