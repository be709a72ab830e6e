RUDDER-QUAD band-pass response at each trim code
.include design/rudder_quad.sp
.include benches/fixture.sp
.include benches/store_hold.sp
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
XT t0 t1 t2 t3 0 trim_pins code=0
XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad
XLD vbp vlp ibp ihp vcm 0 out_loads

.control
set num_threads=1

* The first operating point is written whole to trim_op.txt, and trim.py
* takes the search's later decks from it as nodesets: an operating point
* from them takes about 1 s, against about 8 s from nothing. After it only
* the nodes that the deck reads are saved.
set seeded = 0

* trim.py sets the list of codes
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * set the trim pins
  let c = $code
  let pin0 = vdd*(c-2*floor(c/2))
  let pin1 = vdd*(floor(c/2)-2*floor(c/4))
  let pin2 = vdd*(floor(c/4)-2*floor(c/8))
  let pin3 = vdd*floor(c/8)
  alter @v.xt.vt0[dc] = $&pin0
  alter @v.xt.vt1[dc] = $&pin1
  alter @v.xt.vt2[dc] = $&pin2
  alter @v.xt.vt3[dc] = $&pin3

  * calibrate the offset stores at this code, then hold them
  alter rholdb=1e15
  alter rholdl=1e15
  alter vholdb dc=0
  alter vholdl dc=0
  alter vpr dc=$&vpre
  op
  if $seeded = 0
    set wr_singlescale
    set wr_vecnames
    wrdata trim_op.txt all
    set seeded = 1
    save vin vbp xdut.xpchg.xsb.vh xdut.xpchg.xsl.vh
  end
  let hold_b = v(xdut.xpchg.xsb.vh)
  let hold_l = v(xdut.xpchg.xsl.vh)
  alter vholdb dc=$&hold_b
  alter vholdl dc=$&hold_l
  alter rholdb=1
  alter rholdl=1
  alter vpr dc=0
  destroy all

  * band-pass response on the grid of the ac deck's full sweep, cut to the
  * decade around 1 MHz that holds f0 at every code and corner (600 kHz to
  * 1.7 MHz); trim.py takes f0 at its peak
  ac dec 200 316.227766017k 3.16227766017meg
  let hbp = vdb(vbp)-vdb(vin)
  wrdata trim_bp_code_{$code}.txt hbp
  destroy all
end
.endc
.end
