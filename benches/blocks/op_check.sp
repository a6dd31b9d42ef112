* Sapflat whole circuit, operating-point margin of every current source and cascode

.include ../fixture.spice

* guide the DC point to the bandgap point
* With the four-by-four cold PTAT copy, direct Newton, gmin and source stepping all failed at ff,
* 3.0 V, 105 C, and the transient fallback settled at Vref = 1.07 V, which a transient start reaches as 1.223 V.
.include ../nodeset.spice

* every segment leg on, so each DAC leg is checked where its segment conducts
.param cold_code=15 hot_code=15

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

.control
set num_threads=1
save v(vdd) v(vddd) v(vref) i(vsupply) i(vlogic) v(xdut.pg) v(xdut.xloops.xbank.pc) v(xdut.xloops.pcold) v(xdut.xloops.chot)
save v(cold3) v(cold2) v(cold1) v(cold0) v(hot3) v(hot2) v(hot1) v(hot0)
op

* check that the operating point converged and settled at the bandgap point
* A failed op leaves no new plot, so the current plot is still const.
strcmp plot_check "$curplot" "const"
if $plot_check = 0
  echo "FAIL operating point did not converge"
  quit 1
end
let vref_v = v(vref)
let idd_ua = -1e6*(i(vsupply) + i(vlogic))
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
if (vref_v < 1.10 | vref_v > 1.35)
  echo "FAIL vref_v within 1.10 to 1.35 V"
  quit 1
end
echo "PASS vref_v within 1.10 to 1.35 V"
let pg_below_vdd_v = v(vdd) - v(xdut.pg)
let pc_below_vdd_v = v(vdd) - v(xdut.xloops.xbank.pc)
let pcold_below_vdd_v = v(vdd) - v(xdut.xloops.pcold)
let chot_below_vdd_v = v(vdd) - v(xdut.xloops.chot)
echo "pg_below_vdd_v = $&pg_below_vdd_v"
echo "pc_below_vdd_v = $&pc_below_vdd_v"
echo "pcold_below_vdd_v = $&pcold_below_vdd_v"
echo "chot_below_vdd_v = $&chot_below_vdd_v"

* list the devices meant to be in saturation
* Each entry is five words: instance path, label, n or p, how many units it stands for, and its role,
* b for the bottom device of a self-cascode, s for every other.
* A self-cascode's bottom shares its gate with its top, so its VDS can barely pass its Vdsat at any sizing.
* It is printed and counted in margin_min_mv, and margin_min_tops_mv, the judged figure, leaves it out.
* Units that share all four nodes are represented by their first instance, and the count says how many there are.
* Diode-connected devices are listed too; they cannot leave saturation, but they carry the current.
* Left out on purpose, because they are meant to be fully on in triode: the slope_trim switches, every
* segment's diode and leg source switches, the level shifters, and the start-up detector xdet with its
* gate-grounded pull-ups xpull1 and xpull2, which act as a weak pull-up resistor.
* mirror_bank: xmt1 stands for xmt1 and xmt2
set checked = ( xdut.xloops.xbank.xma bank_xma p 1 s xdut.xloops.xbank.xmac bank_xmac p 1 s )
set checked = ( $checked xdut.xloops.xbank.xmb bank_xmb p 1 s xdut.xloops.xbank.xmbc bank_xmbc p 1 s )
set checked = ( $checked xdut.xloops.xbank.xmo bank_xmo p 1 s xdut.xloops.xbank.xmoc bank_xmoc p 1 s )
set checked = ( $checked xdut.xloops.xbank.xmt1 bank_xmt1 p 2 s xdut.xloops.xbank.xmtc bank_xmtc p 1 s )
set checked = ( $checked xdut.xloops.xbank.xmota bank_xmota p 1 s )
set checked = ( $checked xdut.xloops.xbank.xmhot0_3 bank_xmhot p 1 s xdut.xloops.xbank.xmhotc bank_xmhotc p 1 s )
set checked = ( $checked xdut.xloops.xbank.xmbias bank_xmbias p 1 s xdut.xloops.xbank.xnbd bank_xnbd n 1 s )
set checked = ( $checked xdut.xloops.xbank.xnbs bank_xnbs n 1 s xdut.xloops.xbank.xpcd bank_xpcd p 1 s )
* error amplifier: each first unit stands for its group (12 pair units a side, 12 load units a side,
* 2 driver units, 20 second-stage load units, 2 bias diode units)
set checked = ( $checked xdut.xloops.xamp.xinput.xp1a amp_xp1a p 12 s xdut.xloops.xamp.xinput.xp2a amp_xp2a p 12 s )
set checked = ( $checked xdut.xloops.xamp.xinput.xn1a amp_xn1a n 12 s xdut.xloops.xamp.xinput.xn2a amp_xn2a n 12 s )
set checked = ( $checked xdut.xloops.xamp.xdrive_a amp_xdrive_a n 2 s xdut.xloops.xamp.xload_a amp_xload_a p 20 s )
set checked = ( $checked xdut.xloops.xamp.xcopy amp_xcopy n 1 s xdut.xloops.xamp.xbias_a amp_xbias_a p 2 s )
* start-up current detector
set checked = ( $checked xdut.xloops.xstart.xcopy start_xcopy p 1 s xdut.xloops.xstart.xdiode start_xdiode n 1 s )
* ctat_gen: xdiode01 stands for 12 units, xpass01 for 48, xcold01_1 for the top units of 22 strings, xhot01_1 for those of 20
set checked = ( $checked xdut.xloops.xctat.xinsense ctat_xinsense p 1 s xdut.xloops.xctat.xinref ctat_xinref p 1 s )
set checked = ( $checked xdut.xloops.xctat.xmirror ctat_xmirror n 1 s xdut.xloops.xctat.xload ctat_xload n 1 s )
set checked = ( $checked xdut.xloops.xctat.xsink ctat_xsink n 1 s )
set checked = ( $checked xdut.xloops.xctat.xdiode01 ctat_xdiode01 p 12 s xdut.xloops.xctat.xdiode_cascode ctat_xdiode_cascode p 1 s )
set checked = ( $checked xdut.xloops.xctat.xpass01 ctat_xpass01 p 48 s xdut.xloops.xctat.xpass_cascode ctat_xpass_cascode p 1 s )
set checked = ( $checked xdut.xloops.xctat.xcold01_1 ctat_xcold01 p 22 s xdut.xloops.xctat.xcold_cascode ctat_xcold_cascode p 1 s )
* the start-up kick is off once the core conducts
set off = ( xdut.xloops.xstart.xkick start_xkick n 1 s )
set squeezed = ( )

* sort each segment's devices by whether its diode conducts
* Beyond its breakpoint a segment's diode and DAC legs carry no current, so they are reported as off
* and left out of the margin minimum. The source that feeds the rectifying node then has no diode to
* take its excess, so the node rises towards VDD and squeezes that source into triode; it carries only
* the sink's current, so it is reported as squeezed and also left out of the minimum.
* A segment counts as conducting when its sixteen diode units carry more than 1 nA together.
* The input mirror and the sink carry current on either side of the breakpoint and are always checked.
* No other variable's name may begin with a loop variable's name (seg, leg): ngspice then mixes them up.
set unit_counts = ( 1 2 4 8 )
foreach seg cold hot
  set block_path = xdut.xloops.x{$seg}
  set checked = ( $checked {$block_path}.xplus_bottom0_0 {$seg}_xplus_bottom n 1 b {$block_path}.xplus_top {$seg}_xplus_top n 1 s )
  set checked = ( $checked {$block_path}.xsink_top {$seg}_xsink_top n 1 s {$block_path}.xsink_bottom0_0 {$seg}_xsink_bottom n 1 b )
  strcmp name_check "$seg" "cold"
  if $name_check = 0
    set feed = ( xdut.xloops.xbank.xmcold0_3 bank_xmcold p 1 s )
  else
    set feed = ( xdut.xloops.xctat.xhot01_1 ctat_xhot01 p 20 s )
  end
  let diode_na = 16e9*@m.{$block_path}.xdiode_top0.msky130_fd_pr__pfet_g5v0d10v5[id]
  echo "{$seg}_diode_na = $&diode_na"
  if diode_na > 1
    echo "{$seg} segment conducts, its diode and the legs that its code turns on are checked"
    set checked = ( $checked $feed )
    set checked = ( $checked {$block_path}.xdiode_bottom0 {$seg}_xdiode_bottom0 p 16 b {$block_path}.xdiode_top0 {$seg}_xdiode_top0 p 16 s )
  else
    echo "{$seg} segment is beyond its breakpoint, its diode and legs are off and its feed is squeezed"
    set squeezed = ( $squeezed $feed )
    set off = ( $off {$block_path}.xdiode_bottom0 {$seg}_xdiode_bottom0 p 16 b {$block_path}.xdiode_top0 {$seg}_xdiode_top0 p 16 s )
  end
  * xlegK_bottom0 and xlegK_top0 stand for the leg's 2^K units; a leg is on when its switch has VSG above 1 V
  foreach leg 0 1 2 3
    let pick_number = $leg + 1
    set pick = "$&pick_number"
    set units = $unit_counts[$pick]
    let switch_vsg = @m.{$block_path}.xleg{$leg}_switch0.msky130_fd_pr__pfet_g5v0d10v5[vgs]
    set entry_pair = ( {$block_path}.xleg{$leg}_bottom0 {$seg}_xleg{$leg}_bottom0 p $units b {$block_path}.xleg{$leg}_top0 {$seg}_xleg{$leg}_top0 p $units s )
    * the level shifters are latches, so check that each one followed its code pin
    let pin_high = v({$seg}{$leg}) gt v(vddd)/2
    let switch_on = switch_vsg gt 1
    if pin_high ne switch_on
      echo "FAIL {$seg} leg {$leg} switch disagrees with its code pin, VSG $&switch_vsg V"
    end
    if (switch_vsg > 1 & diode_na > 1)
      set checked = ( $checked $entry_pair )
    else
      set off = ( $off $entry_pair )
    end
  end
end

* report VDS - Vdsat of each checked device
* BSIM4 reports vds, vdsat and id type-corrected, so a conducting PMOS gives positive values as an NMOS
* does, and VDS - Vdsat is the margin for both without abs(); a reversed device reads negative.
let margin_min_mv = 1e6
let margin_min_tops_mv = 1e6
let isub_max_na = 0
let isub_total_na = 0
let isub_nmos_total_na = 0
let fail_count = 0
let entries = $#checked / 5
let k = 0
while k < entries
  let word_index = 5*k + 1
  set word = "$&word_index"
  set path = $checked[$word]
  let word_index = 5*k + 2
  set word = "$&word_index"
  set label = $checked[$word]
  let word_index = 5*k + 3
  set word = "$&word_index"
  set type = $checked[$word]
  let word_index = 5*k + 4
  set word = "$&word_index"
  set units = $checked[$word]
  let word_index = 5*k + 5
  set word = "$&word_index"
  set role = $checked[$word]
  set model = msky130_fd_pr__{$type}fet_g5v0d10v5
  let vds_v = @m.{$path}.{$model}[vds]
  let vdsat_v = @m.{$path}.{$model}[vdsat]
  let id_na = 1e9*@m.{$path}.{$model}[id]
  let isub_na = 1e9*@m.{$path}.{$model}[isub]
  let margin = 1000*(vds_v - vdsat_v)
  echo "margin_{$label}_mv = $&margin"
  echo "  {$label} vds $&vds_v V, vdsat $&vdsat_v V, id $&id_na nA a unit, $units units"
  if margin < margin_min_mv
    let margin_min_mv = margin
    set margin_min_label = $label
  end
  strcmp role_check "$role" "s"
  if ($role_check = 0 & margin < margin_min_tops_mv)
    let margin_min_tops_mv = margin
    set margin_min_tops_label = $label
  end
  if ($role_check = 0 & margin < 150)
    echo "FAIL {$label} margin $&margin mV below 150 mV (vds $&vds_v V, vdsat $&vdsat_v V, id $&id_na nA)"
    let fail_count = fail_count + 1
  end
  if abs(isub_na) > isub_max_na
    let isub_max_na = abs(isub_na)
    set isub_max_label = $label
  end
  let isub_total_na = isub_total_na + $units*isub_na
  strcmp type_check "$type" "n"
  if $type_check = 0
    let isub_nmos_total_na = isub_nmos_total_na + $units*isub_na
  end
  let k = k + 1
end

* report the devices that carry no current at this temperature and code
* They are not counted in the margin minimum.
let entries = $#off / 5
let k = 0
while k < entries
  let word_index = 5*k + 1
  set word = "$&word_index"
  set path = $off[$word]
  let word_index = 5*k + 2
  set word = "$&word_index"
  set label = $off[$word]
  let word_index = 5*k + 3
  set word = "$&word_index"
  set type = $off[$word]
  let word_index = 5*k + 4
  set word = "$&word_index"
  set units = $off[$word]
  set model = msky130_fd_pr__{$type}fet_g5v0d10v5
  let id_na = 1e9*$units*@m.{$path}.{$model}[id]
  let isub_na = 1e9*@m.{$path}.{$model}[isub]
  echo "off_{$label}_na = $&id_na"
  if abs(isub_na) > isub_max_na
    let isub_max_na = abs(isub_na)
    set isub_max_label = $label
  end
  let isub_total_na = isub_total_na + $units*isub_na
  let k = k + 1
end

* report the feeds squeezed by a segment beyond its breakpoint
* They carry the sink's current in triode by the rectifier's action and are not counted in the minimum.
let entries = $#squeezed / 5
let k = 0
while k < entries
  let word_index = 5*k + 1
  set word = "$&word_index"
  set path = $squeezed[$word]
  let word_index = 5*k + 2
  set word = "$&word_index"
  set label = $squeezed[$word]
  let word_index = 5*k + 3
  set word = "$&word_index"
  set type = $squeezed[$word]
  let word_index = 5*k + 4
  set word = "$&word_index"
  set units = $squeezed[$word]
  set model = msky130_fd_pr__{$type}fet_g5v0d10v5
  let vds_v = @m.{$path}.{$model}[vds]
  let vdsat_v = @m.{$path}.{$model}[vdsat]
  let id_na = 1e9*$units*@m.{$path}.{$model}[id]
  let isub_na = 1e9*@m.{$path}.{$model}[isub]
  let margin = 1000*(vds_v - vdsat_v)
  echo "squeezed_{$label}_mv = $&margin"
  echo "squeezed_{$label}_na = $&id_na"
  if abs(isub_na) > isub_max_na
    let isub_max_na = abs(isub_na)
    set isub_max_label = $label
  end
  let isub_total_na = isub_total_na + $units*isub_na
  let k = k + 1
end

* report substrate current
* BSIM4 gives each device's impact-ionisation current as isub; a PMOS's flows to its n-well.
* The total covers every listed device times its units, not the triode switches and level shifters.
echo "isub_max_na = $&isub_max_na"
echo "isub_max_device $isub_max_label"
echo "isub_total_na = $&isub_total_na"
echo "isub_nmos_total_na = $&isub_nmos_total_na"

* judge against the limit
* A self-cascode's bottom is in or near triode by design, so the composite is judged by its top.
echo "margin_min_mv = $&margin_min_mv"
echo "margin_min_device $margin_min_label"
echo "margin_min_tops_mv = $&margin_min_tops_mv"
echo "margin_min_tops_device $margin_min_tops_label"
if margin_min_tops_mv >= 150
  echo "PASS margin_min_tops_mv at least 150"
else
  echo "FAIL margin_min_tops_mv at least 150, $&fail_count devices below"
end
.endc
.end
