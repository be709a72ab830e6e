RUDDER-QUAD supply current, power-down then active
.include design/rudder_quad.sp
.include benches/fixture.sp
.option klu
.param code=8
.param ton=5u
.param period=31.25n

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
VIN vin 0 {vdd/2}
* enable at 5 us, boost and precharge as the sequencer drives them
VEN en 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
VBO boost 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+18*period} {vdd} {ton+18*period+200p} 0)
VPR pre 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+60*period} {vdd} {ton+60*period+200p} 0)
XT t0 t1 t2 t3 0 trim_pins code={code}
XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad
XLD vbp vlp ibp ihp vcm 0 out_loads

.control
set num_threads=1
save i(vdd)
tran 10n 10u

* power-down before the enable edge, active at the end
meas tran ipd avg i(vdd) from=3.5u to=4.5u
meas tran iact avg i(vdd) from=9u to=10u
let i_pd_ua = -ipd*1e6
let i_active_ua = -iact*1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_active_ua = $&i_active_ua"
.endc
.end
