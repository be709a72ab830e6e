RUDDER-QUAD wake-up with the sequencer in the loop
.include design/rudder_quad.sp
.include benches/fixture.sp
.include benches/seq_fixture.sp
.option klu
.param code=8
.param period=31.25n
.csparam half={vdd/2}
.csparam period={period}

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
VIN vin 0 {vdd/2}
XT t0 t1 t2 t3 0 trim_pins code={code}
XDUT vdd 0 vin vcm ibias en_a boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad
XLD vbp vlp ibp ihp vcm 0 out_loads

* sequencer in the loop
XSEQ enable en_a boost pre ready seq_drive ton=1u

.control
set num_threads=1
save enable ready vbp vlp i(vdd)
tran 1n 6u 0 4n

* final values over the last microsecond
* The stores leak, so the outputs still drift by a few uV/us. Against a
* window from 9 to 10 us (CI run of commit 48354d6), this one moved the
* wake-up and the ready margin by at most 5 ns and the offsets by at most
* 0.08 mV, over ten samples at ss_n40C_1v62 and at ff_085C_1v98. Ready comes
* at most 3 us after enable at 1 us, so the window must not move earlier.
meas tran t_enable when v(enable)=$&half rise=1
meas tran bp_final avg v(vbp) from=5u to=6u
meas tran lp_final avg v(vlp) from=5u to=6u
let ebp = abs(v(vbp)-bp_final)
let elp = abs(v(vlp)-lp_final)

* last exit from the 2 mV band; none after enable means settled at enable
let t_bp = -1
let t_lp = -1
let t_ready = -1
meas tran t_bp when ebp=2m cross=last
meas tran t_lp when elp=2m cross=last
meas tran t_ready when v(ready)=$&half rise=1
meas tran ebp_late max ebp from=$&t_enable to=6u
meas tran elp_late max elp from=$&t_enable to=6u
if t_bp < t_enable and ebp_late < 2m
  let t_bp = t_enable
end
if t_lp < t_enable and elp_late < 2m
  let t_lp = t_enable
end
if t_bp < t_enable or t_lp < t_enable or t_ready < t_enable
  echo "error: no settling or ready edge found"
  quit 1
end

* supply current from enable to ready
let ivdd = -i(vdd)
let i_peak = -1
let i_mean = -1
meas tran i_peak max ivdd from=$&t_enable to=$&t_ready
meas tran i_mean avg ivdd from=$&t_enable to=$&t_ready
if i_peak < 0 or i_mean < 0
  echo "error: no supply current between enable and ready"
  quit 1
end

let t_settle = max(t_bp, t_lp)
let t_wake_us = (t_settle - t_enable)*1e6
let ready_cycles = (t_ready - t_enable)/period
let ready_margin_ns = (t_ready - t_settle)*1e9
let bp_offset_mv = (bp_final - $&half)*1e3
let lp_offset_mv = (lp_final - $&half)*1e3
let i_wake_peak_ua = i_peak*1e6
let i_wake_mean_ua = i_mean*1e6
echo "t_wake_us = $&t_wake_us"
echo "ready_cycles = $&ready_cycles"
echo "ready_margin_ns = $&ready_margin_ns"
echo "bp_offset_mv = $&bp_offset_mv"
echo "lp_offset_mv = $&lp_offset_mv"
echo "i_wake_peak_ua = $&i_wake_peak_ua"
echo "i_wake_mean_ua = $&i_wake_mean_ua"
.endc
.end
