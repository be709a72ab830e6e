RUDDER-QUAD recovery from an input overload
.include design/rudder_quad.sp
.include benches/fixture.sp
.option klu
.param code=8
.param ton=1u
.param period=31.25n

* burst, recovery band and offset
* The burst starts 8 us after enable, well after ready, because at
* ss_n40C_1v62 the outputs still move until about 5 us after enable. The band
* of 2 mV is that of the wake-up row. The run ends 8 us after the burst, so
* a recovery of up to 5 us is timed, and a longer one fails on the check of
* the last 3 us.
.param tburst=9u
.param cycles=5
.param tend={tburst+cycles*1u}
.param tstop={tend+8u}
.param shift=5m
.param band=2m

.csparam tburst={tburst}
.csparam tend={tend}
.csparam tstop={tstop}
.csparam shift={shift}
.csparam band={band}
.csparam tpre={tburst-2u}
.csparam tmid={tburst-1u}
.csparam ttail={tstop-3u}

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
XT t0 t1 t2 t3 0 trim_pins code={code}
XLD vbp vlp ibp ihp vcm 0 out_loads

* rail-to-rail burst at 1 MHz, then mid-supply again
* The second sine starts a whole number of cycles after the first, in
* antiphase, so the two cancel and the input returns to mid-supply at a zero
* crossing.
VINS vin1 0 {vdd/2}
VB1 vin2 vin1 sin(0 {vdd/2} 1meg {tburst})
VB2 vins vin2 sin(0 {-vdd/2} 1meg {tend})
RIN vins vin 1k

* pins as the sequencer drives them: boost for 18 cycles, precharge for 60
VEN en 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
VBO boost 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+18*period} {vdd} {ton+18*period+200p} 0)
VPR pre 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+60*period} {vdd} {ton+60*period+200p} 0)

XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad

.control
set num_threads=1
save v(vbp) v(vlp) v(vcm) v(xdut.bp) v(xdut.lp)

* offset of cell C's Y3 input device, one run for each sign
* A shift of 5 mV is about 3 sigma for this nfet_01v8_lvt of 10 um2. It is
* added to each finger's own delvto, so that a mismatch draw is kept. The
* finger list is replaced by scripts/overload.py with the devices it finds.
set m2a_fingers = ( xm2a )
let count = 0
foreach finger $m2a_fingers
  let count = count + 1
end
* Allocate one spare element, because ngspice refuses to index a vector of
* length one.
let delvto0 = vector(count + 1)
let j = 0
foreach finger $m2a_fingers
  let base = 9
  let base = @m.xdut.xc.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  if abs(base) > 1
    echo "error: delvto of XC.XM2A finger {$finger} not read"
    quit 1
  end
  let delvto0[j] = base
  let j = j + 1
end
let recover = vector(2)
let bp_level = vector(2)
let lp_level = vector(2)
let failed = 0
let k = 0
while k < 2
  let sign = 1 - 2*k
  let shift_mv = sign*$&shift*1e3
  let j = 0
  foreach finger $m2a_fingers
    let delvto = delvto0[j] + sign*$&shift
    alter @m.xdut.xc.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto] = delvto
    let delvto_set = 9
    let delvto_set = @m.xdut.xc.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto]
    if abs(delvto_set - delvto) > 1u
      echo "error: delvto of XC.XM2A finger {$finger} not set to $&delvto V"
      quit 1
    end
    let j = j + 1
  end
  tran 2n $&tstop 0 10n

  * output levels before the burst
  let bp_pre = 9
  let lp_pre = 9
  let bp_early = 9
  let lp_early = 9
  meas tran bp_pre avg v(vbp) from=$&tmid to=$&tburst > /dev/null
  meas tran lp_pre avg v(vlp) from=$&tmid to=$&tburst > /dev/null
  meas tran bp_early avg v(vbp) from=$&tpre to=$&tmid > /dev/null
  meas tran lp_early avg v(vlp) from=$&tpre to=$&tmid > /dev/null
  if bp_pre > 5 or lp_pre > 5 or bp_early > 5 or lp_early > 5
    echo "error: output levels before the burst not measured"
    quit 1
  end
  if abs(bp_pre - bp_early) > 0.2m or abs(lp_pre - lp_early) > 0.2m
    let bp_drift_mv = (bp_pre - bp_early)*1e3
    let lp_drift_mv = (lp_pre - lp_early)*1e3
    echo "error: outputs not settled before the burst ($&shift_mv mV on XC.XM2A)"
    echo "error: VBP moved $&bp_drift_mv mV and VLP $&lp_drift_mv mV in 1 us"
    quit 1
  end
  let vcm_pre = 9
  meas tran vcm_pre avg v(vcm) from=$&tmid to=$&tburst > /dev/null
  if vcm_pre > 5
    echo "error: VCM before the burst not measured"
    quit 1
  end
  let bp_level[k] = (bp_pre - vcm_pre)*1e3
  let lp_level[k] = (lp_pre - vcm_pre)*1e3

  * outputs must have left the band during the burst
  let ebp = abs(v(vbp) - bp_pre)
  let elp = abs(v(vlp) - lp_pre)
  let bp_swing = -1
  let lp_swing = -1
  meas tran bp_swing max ebp from=$&tburst to=$&tend > /dev/null
  meas tran lp_swing max elp from=$&tburst to=$&tend > /dev/null
  if bp_swing < $&band or lp_swing < $&band
    echo "error: the burst did not move the outputs"
    quit 1
  end

  * error over the last 3 us decides whether they recovered at all
  let bp_tail = 9
  let lp_tail = 9
  meas tran bp_tail max ebp from=$&ttail to=$&tstop > /dev/null
  meas tran lp_tail max elp from=$&ttail to=$&tstop > /dev/null
  if bp_tail > 5 or lp_tail > 5
    echo "error: output error at the end not measured"
    quit 1
  end
  if bp_tail >= $&band or lp_tail >= $&band
    let vbp_end = v(vbp)[length(time)-1]
    let vlp_end = v(vlp)[length(time)-1]
    let bp_end = v(xdut.bp)[length(time)-1]
    let lp_end = v(xdut.lp)[length(time)-1]
    let bp_tail_mv = bp_tail*1e3
    let lp_tail_mv = lp_tail*1e3
    echo "error: no recovery with $&shift_mv mV on XC.XM2A, outputs outside the band in the last 3 us of the run"
    echo "error: worst there VBP $&bp_tail_mv mV, VLP $&lp_tail_mv mV from their levels before the burst"
    echo "error: VBP $&vbp_end V (before $&bp_pre V), VLP $&vlp_end V (before $&lp_pre V)"
    echo "error: node BP $&bp_end V, node LP $&lp_end V"
    let failed = 1
  else

    * last exit from the band after the burst; none means back at once
    let t_bp = -1
    let t_lp = -1
    meas tran t_bp when ebp=$&band cross=last from=$&tend to=$&tstop > /dev/null
    meas tran t_lp when elp=$&band cross=last from=$&tend to=$&tstop > /dev/null
    let bp_late = 9
    let lp_late = 9
    meas tran bp_late max ebp from=$&tend to=$&tstop > /dev/null
    meas tran lp_late max elp from=$&tend to=$&tstop > /dev/null
    if bp_late > 5 or lp_late > 5
      echo "error: output error after the burst not measured"
      quit 1
    end
    if t_bp < $&tend and bp_late < $&band
      let t_bp = $&tend
    end
    if t_lp < $&tend and lp_late < $&band
      let t_lp = $&tend
    end
    if t_bp < $&tend or t_lp < $&tend
      echo "error: no exit from the band found"
      quit 1
    end
    let t_out = t_bp
    if t_lp > t_bp
      let t_out = t_lp
    end
    let recover[k] = (t_out - $&tend)*1e6
  end
  let k = k + 1
end
if failed = 1
  quit 1
end

* figures
let bp_pre_pos_mv = bp_level[0]
let bp_pre_neg_mv = bp_level[1]
let lp_pre_pos_mv = lp_level[0]
let lp_pre_neg_mv = lp_level[1]
echo "bp_pre_pos_mv = $&bp_pre_pos_mv"
echo "bp_pre_neg_mv = $&bp_pre_neg_mv"
echo "lp_pre_pos_mv = $&lp_pre_pos_mv"
echo "lp_pre_neg_mv = $&lp_pre_neg_mv"
let recover_pos_us = recover[0]
let recover_neg_us = recover[1]
let recover_us = vecmax(recover)
echo "recover_pos_us = $&recover_pos_us"
echo "recover_neg_us = $&recover_neg_us"
echo "recover_us = $&recover_us"
.endc
.end
