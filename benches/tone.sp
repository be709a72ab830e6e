RUDDER-QUAD 1 MHz tone after wake-up
.include design/rudder_quad.sp
.include benches/fixture.sp
.include benches/seq_fixture.sp
.param code=8
.csparam half={vdd/2}
.option klu

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
VIN vins 0 dc {vdd/2} sin({vdd/2} 0.05 1meg 4u)
RIN vins vin 1k
XT t0 t1 t2 t3 0 trim_pins code={code}
XDUT vdd 0 vin vcm ibias en_a boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad
XLD vbp vlp ibp ihp vcm 0 out_loads

* sequencer in the loop, tone from 4 us
XSEQ enable en_a boost pre ready seq_drive ton=1u

.control
set num_threads=1
save vin vbp ready
tran 1n 9u 0 4n

* ready must have risen before the tone
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready < 0 or t_ready > 4u
  echo "error: ready did not rise before the tone"
  quit 1
end

* fundamental of input and band-pass output over two periods
* The envelope settles with 2Q/w0 = 0.32 us, so 3 us after the tone starts it
* is within 0.01 dB.
let w = 2*pi*1e6
let inc = v(vin)*cos(w*time)
let ins = v(vin)*sin(w*time)
let bpc = v(vbp)*cos(w*time)
let bps = v(vbp)*sin(w*time)
meas tran in_c integ inc from=7u to=9u
meas tran in_s integ ins from=7u to=9u
meas tran bp_c integ bpc from=7u to=9u
meas tran bp_s integ bps from=7u to=9u
let bp_gain_db = 20*log10(sqrt(bp_c^2+bp_s^2)/sqrt(in_c^2+in_s^2))
echo "bp_gain_db = $&bp_gain_db"
.endc
.end
