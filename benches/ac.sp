RUDDER-QUAD small-signal response
.include design/rudder_quad.sp
.include benches/fixture.sp
.include benches/store_hold.sp
.param code=8
.param rcode={40k*(0.76+0.032*code)}
.csparam rcode={rcode}
.param ctot=4.188p
.csparam ctot={ctot}
.csparam code={code}
.csparam vdd={vdd}
.option klu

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
save vin vbp vlp
ac dec 200 10k 10meg

* magnitude against the equations, 100 kHz to 3 MHz
let x = 2*pi*real(frequency)*$&rcode*$&ctot
let den = sqrt((1-x*x)^2+x*x)
let hbp = vdb(vbp)-vdb(vin)
let hlp = vdb(vlp)-vdb(vin)
let ebp = abs(hbp-db(x/den))
let elp = abs(hlp-db(1/den))
meas ac ebp_max max ebp from=100k to=3meg
meas ac elp_max max elp from=100k to=3meg
meas ac peak max hbp
let resp_err_db = max(ebp_max, elp_max)
let lp_dc_db = hlp[0]
echo "resp_err_db = $&resp_err_db"
echo "lp_dc_db = $&lp_dc_db"

* band-pass response for f0 at its peak, taken by ac.py
set bp_file = "ac_bp_code_{$&code}.txt"
wrdata $bp_file hbp

* band-pass peak at every code
* The sweep runs on the code 8 path only, and model.py and the datasheet
* plots cut it out to run the deck at one code. Code 8 keeps the peak of the
* full sweep above. The other codes sweep the decade around 1 MHz on the
* same dec 200 grid, so each peak is the grid point that the full range would
* give, and a peak at either end of the decade fails the run. meas returns
* the peak rounded to about seven digits, so the end test allows 1 mdB.
if $&code = 8
  set peak_code8 = "$&peak"
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let trim_code = 8*$b3+4*$b2+2*$b1+$b0
          set trim_code = "$&trim_code"
          if $trim_code = 8
            echo "code 8"
            echo "bp_peak_db = $peak_code8"
          else
            alter @v.xt.vt0[dc] = $b0 * $&vdd
            alter @v.xt.vt1[dc] = $b1 * $&vdd
            alter @v.xt.vt2[dc] = $b2 * $&vdd
            alter @v.xt.vt3[dc] = $b3 * $&vdd
            ac dec 200 316.227766017k 3.16227766017meg
            let hbp = vdb(vbp)-vdb(vin)
            let peak = 1e3
            meas ac peak max hbp
            if peak > 100
              echo "error: no band-pass peak at trim pins $b3$b2$b1$b0"
              quit 1
            end
            let last = length(hbp)-1
            let low = hbp[0]
            let high = hbp[last]
            if peak - low < 1m or peak - high < 1m
              echo "error: band-pass peak at the edge of the sweep at trim pins $b3$b2$b1$b0"
              quit 1
            end
            echo "code $trim_code"
            echo "bp_peak_db = $&peak"
            wrdata ac_bp_code_{$trim_code}.txt hbp
          end
          destroy all
        end
      end
    end
  end
end
.endc
.end
