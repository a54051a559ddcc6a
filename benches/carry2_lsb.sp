* carry2_lsb: decision and delay of gisel_carry2_1 from EN on every legal vector and from CLK on those with CI low, with block loads

.param vdd=3.0

* With the default truncation tolerance, no figure of this bench moved by more than 1 ps against
* trtol=1 on the stage's schematic at ss_085C_2v70, and the run took half the time.
.option method=gear reltol=1e-4 trtol=7 chgtol=1e-16

* supply
vvdd vdd 0 {vdd}

* every legal vector, or every vector_step-th one from vector 0 when a shorter run is asked for
.param vector_step=1
.csparam vector_step={vector_step}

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

* EN from a tie cell of its own for the arc from CLK, as stage 0 has it, or for the arc from EN from a
* forwarding NAND whose input falls in 0.2 ns after CLK has risen, as a carry output of the stage
* below falls; the unused driver is cut off by 1 Tohm
xen_tie en_tie 0 0 vdd vdd gisel_tiehi_1
ren_tie en_tie en 1m
ven_a en_a 0 pwl(0 {vdd} 1 {vdd})
ven_b en_b 0 pwl(0 {vdd} 1 {vdd})
xen_nand en_a en_b 0 0 vdd vdd en_nand gisel_nand2_1
ren_nand en_nand en 1e12

* the stage under test with its CLK and its loads in gisel_adder8
.include carry2_block.inc

* the extra load of the unequal runs
cextra co 0 0
cextra_n co_n 0 0

* A routed wire over the latch at the place that the LEF allows and that couples most unequally onto
* its two nodes (met2 at x = 22.8 um from y = 0 to 8.14 um), with the capacitance to each node that
* python -m gisel.coupling extracts with Magic. In the last two load sets it switches with the edge
* that starts the evaluation (CLK or EN), rising and then falling, and it is not there in the others.
eagg agg agg_en clk 0 0
eagg_en agg_en agg_base en 0 0
vagg agg_base 0 0
cagg_q agg xdut.q 0
cagg_qn agg xdut.qn 0

.control
set num_threads=1
* every value that the runs set is made here, in the constant plot, so that it outlives each run's plot
let supply = @vvdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let wrong = 0
let void = 0
let slowest_clk = 0
let slowest_en = 0
let slowest_unequal = 0
let slowest_wire = 0
let total = 0
let load = 0
let arc = 0
let wire = 0
let stop = 0
let judge = 0
let vector = 0
let vector_stride = 1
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
let t_start = 0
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
    alter cagg_q = 0.0547f
    alter cagg_qn = 0.1358f
  end

  * the arc from CLK with EN tied high, then the arc from EN with CLK high
  let arc = 0
  while arc lt 2
    if arc eq 0
      alter ren_tie = 1e-3
      alter ren_nand = 1e12
      let stop = 4e-9
    else
      alter ren_tie = 1e12
      alter ren_nand = 1e-3
      let stop = 5e-9
    end
    let judge = stop - 20e-12

    * the wire follows the starting edge, rising, or falling from the supply
    let wire = 0
    if load eq 3
      let wire = 1
    end
    if load eq 4
      let wire = -1
    end
    if arc eq 0
      alter @eagg[gain] = $&wire
      alter @eagg_en[gain] = 0
    else
      alter @eagg[gain] = 0
      alter @eagg_en[gain] = $&wire
    end
    if load eq 4
      alter @vagg[dc] = $&supply
    end

    * only stage 0 evaluates on CLK, and its carry-in is tied low, so the arc from CLK takes the
    * vectors with CI low (the even ones)
    let vector = 0
    let vector_stride = vector_step
    if arc eq 0
      let vector_stride = 2 * vector_step
    end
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

      * the NAND input that falls is the carry line of the stage below that gave this CI
      if bit_ci
        alter @ven_a[pwl] = [ 0 $&supply 1 $&supply ]
        alter @ven_b[pwl] = [ 0 $&supply 1.5e-9 $&supply 1.7e-9 0 ]
      else
        alter @ven_a[pwl] = [ 0 $&supply 1.5e-9 $&supply 1.7e-9 0 ]
        alter @ven_b[pwl] = [ 0 $&supply 1 $&supply ]
      end

      * evaluate for 3.3 ns after the starting edge, and judge at the end
      tran 5p $&stop 0 50p
      let t_start = -1
      let t_out = -1
      let v_co = -1
      let v_co_n = -1
      let m_co = -1
      let m_co_n = -1
      if arc eq 0
        meas tran t_start when v(clk)=$&half rise=1
      else
        meas tran t_start when v(en)=$&half rise=1
      end
      meas tran v_co find v(co) at=$&judge
      meas tran v_co_n find v(co_n) at=$&judge
      meas tran m_co min v(co) from=0 to=$&judge
      meas tran m_co_n min v(co_n) from=0 to=$&judge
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
      if (t_start eq -1) or (v_co eq -1) or (v_co_n eq -1) or (m_co eq -1) or (m_co_n eq -1)
        let void = void + 1
      end
      if right
        if t_out eq -1
          let void = void + 1
        end
        let took = t_out - t_start
        if (load eq 0) and (arc eq 0) and (took gt slowest_clk)
          let slowest_clk = took
        end
        if (load eq 0) and (arc eq 1) and (took gt slowest_en)
          let slowest_en = took
        end
        if (load gt 0) and (load lt 3) and (took gt slowest_unequal)
          let slowest_unequal = took
        end
        if (load gt 2) and (took gt slowest_wire)
          let slowest_wire = took
        end
      else
        let wrong = wrong + 1
        echo wrong decision with load set $&load arc $&arc on vector $&vector
      end
      let vector = vector + vector_stride
    end
    let arc = arc + 1
  end
  let load = load + 1
end

echo transients $&total
if void eq 0
  let errors = wrong
  print errors
  if (slowest_clk gt 0) and (slowest_en gt 0)
    let delay_clk_ns = slowest_clk * 1e9
    let delay_en_ns = slowest_en * 1e9
    let delay_ns = delay_clk_ns
    if delay_en_ns gt delay_ns
      let delay_ns = delay_en_ns
    end
    let delay_unequal_ns = slowest_unequal * 1e9
    let delay_wire_ns = slowest_wire * 1e9
    print delay_ns
    print delay_clk_ns
    print delay_en_ns
    print delay_unequal_ns
    print delay_wire_ns
  else
    echo no delay: no vector decided right with equal loads on one of the arcs
  end
else
  echo no figures: $&void runs had a measure that found nothing
end
.endc
.end
