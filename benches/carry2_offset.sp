* carry2_offset: input-offset margin of gisel_carry2_1 on the one-LSB decision, in both senses and from the tie cells

.param vdd=3.0

* With the default truncation tolerance, no figure of this bench moved by more than 1 mV against
* trtol=1 on the stage's schematic at tt_027C_3v00, and the run took half the time.
.option method=gear reltol=1e-4 trtol=7 chgtol=1e-16

* supply
vvdd vdd 0 {vdd}

* data pins at the one-LSB pattern of stage 0 on 0x55 + 0xAA (a1 b1 a0 b0 = 0 1 1 0)
va1 a1 0 0
va1_n a1_n 0 {vdd}
vb1 b1 0 {vdd}
vb1_n b1_n 0 0
va0 a0 0 {vdd}
va0_n a0_n 0 0
vb0 b0 0 0
vb0_n b0_n 0 {vdd}

* The carry pair decides. Each of its pins is fed through a DC source in series, which lowers the
* deciding pin by the trial's offset, and its pin reaches only the gate of its one input unit. The feed
* of the pair and of EN is an ideal level, or in the last search the three tie cells that drive stage 0
* of gisel_adder8, each on its own pin; the unused feed is cut off by a 1 Tohm resistor.
vci_off ci ci_feed 0
vci_n_off ci_n ci_n_feed 0
vci ci_level 0 0
vci_n ci_n_level 0 {vdd}
rci ci_level ci_feed 1m
rci_n ci_n_level ci_n_feed 1m
xlo lo 0 0 vdd vdd gisel_tielo_1
xhi hi 0 0 vdd vdd gisel_tiehi_1
rci_tie lo ci_feed 1e12
rci_n_tie hi ci_n_feed 1e12
ven en_level 0 {vdd}
ren en_level en 1m
xen_hi en_hi 0 0 vdd vdd gisel_tiehi_1
ren_tie en_hi en 1e12

* the stage under test with its CLK and its loads in gisel_adder8
.include carry2_block.inc

.control
set num_threads=1
* every value that the runs set is made here, in the constant plot, so that it outlives each run's plot
let supply = @vvdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply
let resolution_mv = 10
let most_trials = 16
let first_mv = 0
let last_mv = supply * 1000
let smallest = 1e9
let closed = 0
let faults = 0
let right_both = 1
let total = 0
let search = 0
let sense = 0
let lo = 0
let hi = 0
let trial = 0
let trials = 0
let status = 0
let shift = 0
let passed = 0
let v_right = 0
let m_other = 0
let margin_carry0_mv = 0
let margin_carry1_mv = 0
let margin_tie_mv = 0
let tie_status = 0

* carry 0 (CI_N decides) and carry 1 (CI decides) from ideal levels, then carry 0 from the tie cells
while search lt 3
  let sense = search eq 1
  if sense
    alter @vci[dc] = $&supply
    alter @vci_n[dc] = 0
  else
    alter @vci[dc] = 0
    alter @vci_n[dc] = $&supply
  end
  if search eq 2
    alter rci = 1e12
    alter rci_n = 1e12
    alter rci_tie = 1e-3
    alter rci_n_tie = 1e-3
    alter ren = 1e12
    alter ren_tie = 1e-3
  end

  let lo = first_mv
  let hi = last_mv
  let trial = first_mv
  let trials = 0
  let status = 0
  while status eq 0
    let shift = -trial / 1000
    if sense
      alter @vci_off[dc] = $&shift
      alter @vci_n_off[dc] = 0
    else
      alter @vci_off[dc] = 0
      alter @vci_n_off[dc] = $&shift
    end
    tran 5p 4n 0 50p
    let v_right = -1
    let m_other = -1
    if sense
      meas tran v_right find v(co_n) at=3.98n
      meas tran m_other min v(co) from=0 to=3.98n
    else
      meas tran v_right find v(co) at=3.98n
      meas tran m_other min v(co_n) from=0 to=3.98n
    end
    destroy all
    let trials = trials + 1
    let total = total + 1
    if (v_right eq -1) or (m_other eq -1)
      let status = 3
      break
    end
    let passed = (v_right lt low) and (m_other gt high)

    * no offset must decide right; then try the gate fully off, then halve
    if trial eq first_mv
      if passed eq 0
        let status = 2
        break
      end
      let trial = last_mv
    else
      if passed
        let lo = trial
      else
        let hi = trial
      end
      if (trial eq last_mv) and passed
        let status = 4
        break
      end
      if hi - lo le resolution_mv
        let status = 1
        break
      end
      if trials ge most_trials
        let status = 5
        break
      end
      let trial = (lo + hi) / 2
    end
  end

  echo search order $&search sense $&sense status $&status passing $&lo failing $&hi trials $&trials
  if search lt 2
    if status eq 2
      let right_both = 0
    end
    if status eq 1
      let closed = closed + 1
    end
    if (status eq 1) or (status eq 4)
      if lo lt smallest
        let smallest = lo
      end
      if sense
        let margin_carry1_mv = lo
      else
        let margin_carry0_mv = lo
      end
    end
    if (status eq 3) or (status eq 5)
      let faults = faults + 1
    end
  else
    let tie_status = status
    let margin_tie_mv = lo
  end
  let search = search + 1
end

echo transients $&total
let correct = right_both
print correct
let ideal = (faults eq 0) and (closed gt 0) and right_both
let tied = (tie_status eq 1) or (tie_status eq 4)
if ideal
  let margin_ideal_mv = smallest
  print margin_ideal_mv
  print margin_carry0_mv
  print margin_carry1_mv
else
  echo no margin from ideal levels: $&faults searches failed, $&closed closed, both senses right without offset $&right_both
end
if tied
  print margin_tie_mv
else
  echo no margin with the tie cells: its search ended with status $&tie_status
end
if ideal and tied
  let margin_mv = smallest
  if margin_tie_mv lt margin_mv
    let margin_mv = margin_tie_mv
  end
  print margin_mv
end
.endc
.end
