RUDDER-QUAD band-pass output noise
.include design/rudder_quad.sp
.include benches/fixture.sp
.include benches/store_hold.sp
.param code=8

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
VIN vins 0 dc {vdd/2} ac 1
RIN vins vin 1k
VEN en 0 {vdd}
VBO boost 0 0
VPR pre 0 0
XT t0 t1 t2 t3 0 trim_pins code={code}
XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad
XLD vbp vlp ibp ihp vcm 0 out_loads

.control
set num_threads=1

* calibrate the offset stores, then hold them
alter vpr dc=$&vpre
op
let hold_b = v(xdut.xpchg.xsb.vh)
let hold_l = v(xdut.xpchg.xsl.vh)
alter vholdb dc=$&hold_b
alter vholdl dc=$&hold_l
alter rholdb=1
alter rholdl=1
alter vpr dc=0
destroy all
noise v(vbp) VIN dec 20 10k 10meg
setplot noise2
let bp_noise_uv = onoise_total*1e6
echo "bp_noise_uv = $&bp_noise_uv"
.endc
.end
