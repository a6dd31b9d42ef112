* pwl_segment DC transfer and leakage

.param supply={vdd}

* lower gmin below the leakage being measured
* The default 1 pS across every drain junction alone puts about 30 pA into OUT.
.option gmin=1e-15

* supply and output hold
vdd vdd 0 {supply}
vhold hold 0 1.22
vinject out hold 0

* feed IPLUS from an ideal source
iplus vdd plus_feed 0.5u
vplus_meter plus_feed plus 0

* feed IMINUS from a low-voltage cascoded PMOS copy
* The cascode gate sits 0.4 V below the mirror gate, as the bank's PC line will.
iminus_reference pg 0 0.5u
vcascode_gate pg pc 0.4
xreference_main reference_mid pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_cascode pg pc reference_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_main copy_mid pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_cascode minus_feed pc copy_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vminus_meter minus_feed minus 0

* set code pins, low turns a leg on
vcode3 c3 0 {supply}
vcode2 c2 0 {supply}
vcode1 c1 0 {supply}
vcode0 c0 0 {supply}

xdut vdd 0 plus minus out c3 c2 c1 c0 pwl_segment

.control
set num_threads=1
op
let supply_now = v(vdd)
set vsupply = "$&supply_now"
echo "corner supply $vsupply V"

* sweep each code across the breakpoint
* The bench source drops out beyond the breakpoint, so the difference is taken against its saturated current.
foreach code 0 1 8 15
  let bits = $code
  if bits >= 8
    alter vcode3 dc = 0
    let bits = bits - 8
  else
    alter vcode3 dc = $vsupply
  end
  if bits >= 4
    alter vcode2 dc = 0
    let bits = bits - 4
  else
    alter vcode2 dc = $vsupply
  end
  if bits >= 2
    alter vcode1 dc = 0
    let bits = bits - 2
  else
    alter vcode1 dc = $vsupply
  end
  if bits >= 1
    alter vcode0 dc = 0
  else
    alter vcode0 dc = $vsupply
  end
  dc iplus 0.3u 0.7u 1n
  let minus_set = i(vminus_meter)[length(i(vminus_meter)) - 1]
  let delta = i(vplus_meter) - minus_set
  let injected = i(vinject)
  let above = 1
  let below = 1
  meas dc above find injected when delta=92n
  meas dc below find injected when delta=-50n
  let ideal = 92n * $code / 16
  if above = 1
    echo "code $code: FAIL, no reading at +92 nA"
  else
    echo "code $code: injected at +92 nA $&above A, ideal $&ideal A"
  end
  if below = 1
    echo "code $code: FAIL, no reading at -50 nA"
  else
    if abs(below) < 0.1n
      echo "code $code: injected at -50 nA $&below A, limit 0.1 nA, pass"
    else
      echo "code $code: injected at -50 nA $&below A, limit 0.1 nA, FAIL"
    end
  end
end

* find the +92 nA point with code 15
let plus_at = 1
meas dc plus_at find i(vplus_meter) when delta=92n
alter iplus dc = $&plus_at
op
let injected_nominal = i(vinject)
set injected_nominal = "$&injected_nominal"
let room = v(vdd) - v(minus)
let source_need = abs(@m.xcopy_main.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + abs(@m.xcopy_cascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + 0.15
let spare = room - source_need
echo "rectifying node VSG $&room V, cascoded source needs $&source_need V, spare $&spare V"

* report VDS - Vdsat margins
echo "VDS - Vdsat at +92 nA with code 15, in V (self-cascode bottoms sit below Vdsat by design)"
let margin = abs(@m.xcopy_main.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcopy_main.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "  bench source main $&margin"
let margin = abs(@m.xcopy_cascode.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcopy_cascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "  bench source cascode $&margin"
let margin = @m.xdut.xplus_top.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xplus_top.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "  xplus_top $&margin"
let margin = @m.xdut.xplus_bottom0_0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xplus_bottom0_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "  xplus_bottom $&margin"
let margin = @m.xdut.xsink_top.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsink_top.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "  xsink_top $&margin"
let margin = @m.xdut.xsink_bottom0_0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsink_bottom0_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "  xsink_bottom $&margin"
let margin = abs(@m.xdut.xdiode_top0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiode_top0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "  xdiode_top0 $&margin"
let margin = abs(@m.xdut.xdiode_bottom0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiode_bottom0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "  xdiode_bottom0 $&margin"
let margin = abs(@m.xdut.xleg3_top0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xleg3_top0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "  xleg3_top0 $&margin"
let margin = abs(@m.xdut.xleg3_bottom0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xleg3_bottom0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "  xleg3_bottom0 $&margin"
let drop = abs(@m.xdut.xleg3_switch0.msky130_fd_pr__pfet_g5v0d10v5[vds])
echo "  xleg3_switch0 drop $&drop (triode switch)"

* check dependence on V(OUT) and VDD
alter vhold dc = 1.35
op
let out_high = i(vinject)
set out_high = "$&out_high"
alter vhold dc = 1.10
op
let out_slope = ($out_high - i(vinject)) / 0.25
set out_slope = "$&out_slope"

alter vhold dc = 1.22
let supply_up = $vsupply + 0.1
alter vdd dc = $&supply_up
op
let supply_slope = (i(vinject) - $injected_nominal) / 0.1
echo "code 15 at +92 nA: $injected_nominal A, dI/dV(OUT) $out_slope A/V, dI/dVDD $&supply_slope A/V"
.endc
.end
