* pwl_segment fed by the real mirror_bank and ctat_gen copies

.include ../fixture.spice

* guide the DC point to the bandgap point
* Without it the operating point at 27 C fell back to a transient one at Vref = 1.00 V.
* The core guess is added because, once the hot copy became strings, the point at 105 C failed every
* stepping method with the short guess alone and the transient point stopped at Vref = 1.158 V,
* which a 3 ms transient run from there left for 1.228 V.
.include ../nodeset.spice
.include ../nodeset_core.spice

* tighten the Newton tolerance
* At the default reltol the cold segment at -40 C read 72.7 to 76.9 nA depending on the starting point.
.option reltol=1e-4

* both segments at full scale
.param cold_code=15 hot_code=15

vlogic vddd 0 {vddd}
vsupply vdd 0 {vdd}

.control
set num_threads=1
op
if v(vref) < 1.10 or v(vref) > 1.35
  echo "FAIL operating point VREF = $&v(vref) V, outside 1.10 to 1.35 V"
end
echo "vref_v = $&v(vref)"

* judge each segment against its own input copies
* A segment conducts where IPLUS exceeds IMINUS, and then injects 15/16 of the difference at code 15.
* Beyond its breakpoint the input copies clip to each other and the injected current must stay below 0.1 nA.
foreach index 1 2
  if $index = 1
    set segment = cold
    let plus = @m.xdut.xloops.xctat.xcold_cascode.msky130_fd_pr__pfet_g5v0d10v5[id]
    * the cold feed is four strings, each ending in its unit _3
    let minus = @m.xdut.xloops.xbank.xmcold0_3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xloops.xbank.xmcold1_3.msky130_fd_pr__pfet_g5v0d10v5[id]
    let minus = minus + @m.xdut.xloops.xbank.xmcold2_3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xloops.xbank.xmcold3_3.msky130_fd_pr__pfet_g5v0d10v5[id]
  else
    set segment = hot
    let plus = @m.xdut.xloops.xbank.xmhotc.msky130_fd_pr__pfet_g5v0d10v5[id]
    * the hot feed is twenty strings, each ending in its unit _1
    let minus = 20*@m.xdut.xloops.xctat.xhot01_1.msky130_fd_pr__pfet_g5v0d10v5[id]
  end
  let injected = 0
  foreach unit leg0_top0 leg1_top0 leg1_top1 leg2_top0 leg2_top1 leg2_top2 leg2_top3 leg3_top0 leg3_top1 leg3_top2 leg3_top3 leg3_top4 leg3_top5 leg3_top6 leg3_top7
    let injected = injected + @m.xdut.xloops.x{$segment}.x{$unit}.msky130_fd_pr__pfet_g5v0d10v5[id]
  end
  let difference = plus - minus
  let ideal = 0
  if difference > 0
    let ideal = difference*15/16
  end
  let plus_na = 1e9*plus
  let minus_na = 1e9*minus
  let injected_na = 1e9*injected
  let ideal_na = 1e9*ideal
  echo "{$segment}_plus_na = $&plus_na"
  echo "{$segment}_minus_na = $&minus_na"
  echo "{$segment}_injected_na = $&injected_na"
  echo "{$segment}_ideal_na = $&ideal_na"
  if ideal_na > 1
    let error_pct = 100*(injected_na - ideal_na)/ideal_na
    echo "{$segment}_error_pct = $&error_pct"
    if abs(error_pct) < 5
      echo "PASS $segment injects within 5 % of 15/16 of its input difference"
    else
      echo "FAIL $segment injects $&error_pct % off 15/16 of its input difference"
    end
    * the design's full scale at the range end is about 75 nA
    if injected_na > 60 & injected_na < 90
      echo "PASS $segment full scale within 60 to 90 nA"
    else
      echo "FAIL $segment full scale $&injected_na nA, outside 60 to 90 nA"
    end
  else
    if abs(injected_na) < 0.1
      echo "PASS $segment off, below 0.1 nA"
    else
      echo "FAIL $segment off but injects $&injected_na nA"
    end
  end
end
.endc
.end
