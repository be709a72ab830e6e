RUDDER-QUAD low-pass distortion
.include design/rudder_quad.sp
.include benches/fixture.sp
.option klu
.param code=8
.param ton=1u
.param period=31.25n

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
* tone from 4 us, after ready, so that the offset stores see a quiet input
VIN vins 0 dc {vdd/2} sin({vdd/2} 0.1 100k 4u)
RIN vins vin 1k
* wake-up as the sequencer drives it: boost for 18 cycles, precharge for 60
VEN en 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
VBO boost 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+18*period} {vdd} {ton+18*period+200p} 0)
VPR pre 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+60*period} {vdd} {ton+60*period+200p} 0)
XT t0 t1 t2 t3 0 trim_pins code={code}
XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad
XLD vbp vlp ibp ihp vcm 0 out_loads

.control
set num_threads=1
save vlp
tran 20n 20u 0 20n

* harmonics 1 to 5 over the last period
* One period from 10 us with 20 ns steps gives the THD of two periods with
* 5 ns steps within 0.02 dB at ss_n40C_1v62. Do not start the window before
* 10 us, because the tone's own start still shows in it.
let w = 2*pi*100e3
let span = 10e-6
let harm = 1
let a1 = 0
let sumsq = 0
while harm <= 5
  let vc = v(vlp)*cos(harm*w*time)
  let vs = v(vlp)*sin(harm*w*time)
  meas tran ic integ vc from=10u to=20u
  meas tran is integ vs from=10u to=20u
  let amp = 2*sqrt(ic^2+is^2)/span
  if harm = 1
    let a1 = amp
  else
    let sumsq = sumsq + amp^2
  end
  let harm = harm + 1
end
let lp_thd_dbc = 20*log10(sqrt(sumsq)/a1)
let lp_fund_mv = a1*1e3
echo "lp_fund_mv = $&lp_fund_mv"
echo "lp_thd_dbc = $&lp_thd_dbc"
.endc
.end
