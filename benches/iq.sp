RUDDER-QUAD X-stage quiescent current and output offset
.include design/rudder_quad.sp
.include benches/fixture.sp
.param code=8
.param ton=1u
.param period=31.25n

* typical X-stage Iq in uA
* It is this bench's x_iq_mean_ua from signoff sim signoff/rudder_quad.toml iq
* --corner tt_027C_1v80 --samples 0, with Rls at l=390 in the fdccii cell.
* The sign-off run of commit 0768284 (sinks degenerated, lvt tail-error
* mirror) gave a mean of 28.858 uA, 0.08 % from it, so it was kept.
* Measure it again whenever the X stage or its bias changes.
.param iqtyp=28.881
.csparam iqtyp={iqtyp}
.csparam t_release={ton+60*period}
.option klu

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
VINS vins 0 {vdd/2}
RIN vins vin 1k
XT t0 t1 t2 t3 0 trim_pins code={code}
XLD vbp vlp ibp ihp vcm 0 out_loads

* pins as the sequencer drives them: boost for 18 cycles, precharge for 48
VEN en 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
VBO boost 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+18*period} {vdd} {ton+18*period+200p} 0)
VPR pre 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+60*period} {vdd} {ton+60*period+200p} 0)

XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad

.control
set num_threads=1
save v(vbp) v(vlp) v(vcm) v(vin) v(xdut.bp) v(xdut.lp) v(xdut.notch) v(xdut.abp) v(xdut.hp) v(xdut.hpn) v(xdut.bpc) v(xdut.clp)
+ v(xdut.xpchg.xsb.vh) v(xdut.xpchg.xsl.vh) v(xdut.xpchg.xsb.sns) v(xdut.xpchg.xsl.sns)
+ v.xdut.xa.vprobe_xmpxp#branch v.xdut.xa.vprobe_xmnxp#branch v.xdut.xa.vprobe_xmpxn#branch v.xdut.xa.vprobe_xmnxn#branch
+ v.xdut.xa.vprobe_xmpzp#branch v.xdut.xa.vprobe_xmnzp#branch v.xdut.xa.vprobe_xmpzn#branch v.xdut.xa.vprobe_xmnzn#branch
+ v.xdut.xb.vprobe_xmpxp#branch v.xdut.xb.vprobe_xmnxp#branch v.xdut.xb.vprobe_xmpxn#branch v.xdut.xb.vprobe_xmnxn#branch
+ v.xdut.xb.vprobe_xmpzp#branch v.xdut.xb.vprobe_xmnzp#branch v.xdut.xb.vprobe_xmpzn#branch v.xdut.xb.vprobe_xmnzn#branch
+ v.xdut.xc.vprobe_xmpxp#branch v.xdut.xc.vprobe_xmnxp#branch v.xdut.xc.vprobe_xmpxn#branch v.xdut.xc.vprobe_xmnxn#branch
+ v.xdut.xc.vprobe_xmpzp#branch v.xdut.xc.vprobe_xmnzp#branch v.xdut.xc.vprobe_xmpzn#branch v.xdut.xc.vprobe_xmnzn#branch

* Start from power-down and wake the filter as the sequencer does. The
* operating point is taken with EN low, and the active currents come from the
* transient only, because a failed operating point turns silently into a
* transient one. A 7 us run gave the same figures within 0.04 mV, but with
* the planted swap of the sense inputs the outputs at tt_027C_1v80 and
* ss_n40C_1v62 still moved at 7 us, the bench gave no value and the fault
* went uncaught (CI run of commit 4396d87), so the run keeps its 10 us.
tran 2n 10u 0 10n

* output offsets from VCM, last microsecond against the one before
let settled = 1
let ebp = v(vbp) - v(vcm)
let elp = v(vlp) - v(vcm)
let bp_offset = 9
let lp_offset = 9
let bp_early = 9
let lp_early = 9
meas tran bp_offset avg ebp from=9u to=10u > /dev/null
meas tran lp_offset avg elp from=9u to=10u > /dev/null
meas tran bp_early avg ebp from=8u to=9u > /dev/null
meas tran lp_early avg elp from=8u to=9u > /dev/null
if abs(bp_offset) > 1 or abs(lp_offset) > 1 or abs(bp_early) > 1 or abs(lp_early) > 1
  echo "error: output offset not measured"
  quit 1
end
if abs(bp_offset - bp_early) > 0.2m or abs(lp_offset - lp_early) > 0.2m
  echo "error: outputs still moving over the last 2 us"
  let settled = 0
end

* offset stores: switch current just before release, and the hold step
let t_before = $&t_release - 5n
let t_after = $&t_release + 100n
foreach store b l
  let vh_before = 9
  let vh_after = 9
  let sense = 9
  meas tran vh_before find v(xdut.xpchg.xs{$store}.vh) at=$&t_before > /dev/null
  meas tran vh_after find v(xdut.xpchg.xs{$store}.vh) at=$&t_after > /dev/null
  let sense_v = v(xdut.xpchg.xs{$store}.sns) - v(vcm)
  meas tran sense find sense_v at=$&t_before > /dev/null
  if abs(vh_before) > 2 or abs(vh_after) > 2 or abs(sense) > 1
    echo "error: store {$store} not measured"
    quit 1
  end
  let step_mv = (vh_after - vh_before)*1e3
  let residual_ua = sense/20k*1e6
  echo "hold_step_{$store}_mv = $&step_mv"
  echo "cal_residual_{$store}_ua = $&residual_ua"
end

* X follower offsets, each X terminal against its Y inputs
* The FDCCII gives X+ = Y1 - Y2 + Y3 and X- = Y2 - Y1 + Y4.
let vcm = v(vcm)
let x_a_xp = v(xdut.notch) - (v(vin) - v(xdut.bp) + vcm)
let x_a_xn = v(xdut.abp) - (v(xdut.bp) - v(vin) + v(vin))
let x_b_xp = v(xdut.hp) - (v(xdut.notch) - v(xdut.lp) + vcm)
let x_b_xn = v(xdut.hpn) - (v(xdut.lp) - v(xdut.notch) + vcm)
let x_c_xp = v(xdut.bpc) - (vcm - vcm + v(xdut.bp))
let x_c_xn = v(xdut.clp) - (vcm - vcm + v(xdut.lp))
foreach cell a b c
  foreach stage xp xn
    let follower = 9
    meas tran follower avg x_{$cell}_{$stage} from=9u to=10u > /dev/null
    if abs(follower) > 1
      echo "error: {$cell} {$stage} follower offset not measured"
      quit 1
    end
    let follower_mv = follower*1e3
    echo "x_offset_{$cell}_{$stage}_mv = $&follower_mv"
  end
end

* output pair currents of X+, X-, Z+ and Z- in A, B and C
* A stage's Iq is the mean of its PMOS and NMOS drain currents, so that the
* small DC load current cancels. Its output current is the PMOS less the
* NMOS drain current.
let through = vector(12)
let out = vector(12)
let n = 0
foreach cell a b c
  foreach stage xp xn zp zn
    let isrc = abs(i(v.xdut.x{$cell}.vprobe_xmp{$stage}))
    let isnk = abs(i(v.xdut.x{$cell}.vprobe_xmn{$stage}))
    let iout = isrc - isnk
    let src_late = -1
    let snk_late = -1
    let src_early = -1
    let snk_early = -1
    let out_late = 1
    meas tran src_late avg isrc from=9u to=10u > /dev/null
    meas tran snk_late avg isnk from=9u to=10u > /dev/null
    meas tran src_early avg isrc from=8u to=9u > /dev/null
    meas tran snk_early avg isnk from=8u to=9u > /dev/null
    meas tran out_late avg iout from=9u to=10u > /dev/null
    if src_late <= 0 or snk_late <= 0 or src_early <= 0 or snk_early <= 0 or abs(out_late) >= 1
      echo "error: no current measured in {$cell} {$stage}"
      quit 1
    end
    let stage_ua = (src_late + snk_late)/2*1e6
    let drift = abs(src_late + snk_late - src_early - snk_early)/(src_late + snk_late)
    if drift > 1m
      echo "error: {$cell} {$stage} current still moving over the last 2 us"
      let settled = 0
    end
    let through[n] = stage_ua
    let out[n] = out_late*1e6
    echo "iq_{$cell}_{$stage}_ua = $&stage_ua"
    let n = n + 1
  end
end
if n <> 12
  echo "error: only $&n output pairs measured"
  quit 1
end
if settled = 0
  quit 1
end

* X stages and Z copy errors
* A Z copy's error is its DC output current less that of the X terminal it
* copies, so Z+ against X+ and Z- against X-.
let iq = vector(6)
let zerr = vector(6)
let k = 0
while k < 3
  let iq[2*k] = through[4*k]
  let iq[2*k+1] = through[4*k+1]
  let zerr[2*k] = out[4*k+2] - out[4*k]
  let zerr[2*k+1] = out[4*k+3] - out[4*k+1]
  let k = k + 1
end
let k = 0
foreach cell a b c
  foreach copy zp zn
    let error_ua = zerr[k]
    echo "z_error_{$cell}_{$copy}_ua = $&error_ua"
    let k = k + 1
  end
end

* figures
let x_iq_typ_ua = $&iqtyp
let x_iq_mean_ua = mean(iq)
let x_iq_max_ua = vecmax(iq)
let x_iq_min_ua = vecmin(iq)
let x_iq_dev_pct = vecmax(abs(iq - x_iq_typ_ua))/x_iq_typ_ua*100
let z_offset_ua = vecmax(abs(zerr))
let bp_offset_mv = bp_offset*1e3
let lp_offset_mv = lp_offset*1e3
echo "x_iq_typ_ua = $&x_iq_typ_ua"
echo "x_iq_mean_ua = $&x_iq_mean_ua"
echo "x_iq_max_ua = $&x_iq_max_ua"
echo "x_iq_min_ua = $&x_iq_min_ua"
echo "x_iq_dev_pct = $&x_iq_dev_pct"
echo "z_offset_ua = $&z_offset_ua"
echo "bp_offset_mv = $&bp_offset_mv"
echo "lp_offset_mv = $&lp_offset_mv"
.endc
.end
