* carry2_lsb: decision and delay of gisel_carry2_1 on every legal vector, with block loads

.param vdd=3.0
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16

* supply
vvdd vdd 0 {vdd}

* data pins, each complement pair in opposite states; every run sets them
va1 a1 0 0
va1_n a1_n 0 {vdd}
vb1 b1 0 0
vb1_n b1_n 0 {vdd}
va0 a0 0 0
va0_n a0_n 0 {vdd}
vb0 b0 0 0
vb0_n b0_n 0 {vdd}
vci ci 0 0
vci_n ci_n 0 {vdd}

* the stage under test with its CLK and its loads in gisel_adder8
.include carry2_block.inc

* the extra load of the unequal runs
cextra co 0 0
cextra_n co_n 0 0

* A routed wire over the latch at the place that the LEF allows and that couples most unequally onto
* its two nodes (met3 at y = 1.85 um over the whole latch), with the capacitance to each node that
* python -m gisel.coupling extracts with Magic. In the last two runs it switches with CLK, rising and
* then falling, and it is not there in the others.
eagg agg agg_base clk 0 0
vagg agg_base 0 0
cagg_q agg xdut.q 0
cagg_qn agg xdut.qn 0

.control
* every value that the runs set is made here, in the constant plot, so that it outlives each run's plot
let supply = @vvdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let wrong = 0
let void = 0
let slowest = 0
let slowest_unequal = 0
let slowest_wire = 0
let total = 0
let load = 0
let vector = 0
let bit_a1 = 0
let bit_b1 = 0
let bit_a0 = 0
let bit_b0 = 0
let bit_ci = 0
let v_a1 = 0
let v_b1 = 0
let v_a0 = 0
let v_b0 = 0
let v_ci = 0
let n_a1 = 0
let n_b1 = 0
let n_a0 = 0
let n_b0 = 0
let n_ci = 0
let carry = 0
let right = 0
let took = 0
let t_clk = 0
let t_out = 0
let v_co = 0
let v_co_n = 0
let m_co = 0
let m_co_n = 0

* equal loads, then 20 fF more on CO, then 20 fF more on CO_N, then equal loads with the switching wire
while load lt 5
  if load eq 1
    alter cextra = 20f
  end
  if load eq 2
    alter cextra = 0
    alter cextra_n = 20f
  end
  if load eq 3
    alter cextra_n = 0
    alter cagg_q = 0.0777f
    alter cagg_qn = 0.137f
    alter @eagg[gain] = 1
  end
  if load eq 4
    alter @eagg[gain] = -1
    alter @vagg[dc] = $&supply
  end

  let vector = 0
  while vector lt 32
    * set the data pins, a1 b1 a0 b0 ci from the vector's high bit down
    let bit_a1 = floor(vector / 16) % 2
    let bit_b1 = floor(vector / 8) % 2
    let bit_a0 = floor(vector / 4) % 2
    let bit_b0 = floor(vector / 2) % 2
    let bit_ci = vector % 2
    let v_a1 = bit_a1 * supply
    let v_b1 = bit_b1 * supply
    let v_a0 = bit_a0 * supply
    let v_b0 = bit_b0 * supply
    let v_ci = bit_ci * supply
    let n_a1 = supply - v_a1
    let n_b1 = supply - v_b1
    let n_a0 = supply - v_a0
    let n_b0 = supply - v_b0
    let n_ci = supply - v_ci
    alter @va1[dc] = $&v_a1
    alter @va1_n[dc] = $&n_a1
    alter @vb1[dc] = $&v_b1
    alter @vb1_n[dc] = $&n_b1
    alter @va0[dc] = $&v_a0
    alter @va0_n[dc] = $&n_a0
    alter @vb0[dc] = $&v_b0
    alter @vb0_n[dc] = $&n_b0
    alter @vci[dc] = $&v_ci
    alter @vci_n[dc] = $&n_ci
    let carry = (2 * bit_a1 + 2 * bit_b1 + bit_a0 + bit_b0 + bit_ci) ge 4

    * evaluate for 3.3 ns after CLK, and judge at the end
    tran 5p 4n 0 50p
    let t_clk = -1
    let t_out = -1
    let v_co = -1
    let v_co_n = -1
    let m_co = -1
    let m_co_n = -1
    meas tran t_clk when v(clk)=$&half rise=1
    meas tran v_co find v(co) at=3.98n
    meas tran v_co_n find v(co_n) at=3.98n
    meas tran m_co min v(co) from=0 to=3.98n
    meas tran m_co_n min v(co_n) from=0 to=3.98n
    if carry
      let right = (v_co_n lt low) and (m_co gt high)
    else
      let right = (v_co lt low) and (m_co_n gt high)
    end
    if right
      if carry
        meas tran t_out when v(co_n)=$&half fall=1
      else
        meas tran t_out when v(co)=$&half fall=1
      end
    end
    destroy all
    let total = total + 1

    * a measure that found nothing voids the run
    if (t_clk eq -1) or (v_co eq -1) or (v_co_n eq -1) or (m_co eq -1) or (m_co_n eq -1)
      let void = void + 1
    end
    if right
      if t_out eq -1
        let void = void + 1
      end
      let took = t_out - t_clk
      if (load eq 0) and (took gt slowest)
        let slowest = took
      end
      if (load gt 0) and (load lt 3) and (took gt slowest_unequal)
        let slowest_unequal = took
      end
      if (load gt 2) and (took gt slowest_wire)
        let slowest_wire = took
      end
    else
      let wrong = wrong + 1
      echo wrong decision with load set $&load on vector $&vector
    end
    let vector = vector + 1
  end
  let load = load + 1
end

echo transients $&total
if void eq 0
  let errors = wrong
  print errors
  if slowest gt 0
    let delay_ns = slowest * 1e9
    let delay_unequal_ns = slowest_unequal * 1e9
    let delay_wire_ns = slowest_wire * 1e9
    print delay_ns
    print delay_unequal_ns
    print delay_wire_ns
  else
    echo no delay: no vector decided right with equal loads
  end
else
  echo no figures: $&void runs had a measure that found nothing
end
.endc
.end
