RUDDER-QUAD FDCCII Z current gain at 1 MHz
.include design/bias.sp
.include benches/fixture.sp

* bias block as in the filter, awake, one replica reference used
VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
XBIAS ibias nb nbt nc pb pc irep irepu irepv vdd 0 vdd 0 bias
RIU vdd irepu 10k
RIV vdd irepv 10k

* cell with Y1 and Y2 at VCM, each X driven from its own Y input
VY3 y3 vcm DC 0 AC 1
VY4 y4 vcm DC 0 AC 1
XDUT vcm vcm y3 y4 xp xn zp zn vcm vdd 0 nb nbt nc pb pc irep vdd fdccii

* X into 40 kOhm to VCM, as R3 and R4 load it in the filter; Z held at VCM
VIXP xp xpl 0
RXP xpl vcm 40k
VIXN xn xnl 0
RXN xnl vcm 40k
VIZP zp vcm 0
VIZN zn vcm 0

.control
set num_threads=1
save vixp#branch vixn#branch vizp#branch vizn#branch
ac lin 1 1meg 1meg
let zp_err = (mag(i(vizp))/mag(i(vixp)) - 1)*100
let zn_err = (mag(i(vizn))/mag(i(vixn)) - 1)*100
if mag(i(vixp)) < 1e-6 or mag(i(vixn)) < 1e-6
  echo "error: no X current at 1 MHz"
  quit 1
end
echo "zp_err_pct = $&zp_err"
echo "zn_err_pct = $&zn_err"
echo "z_err_pct = $&zp_err"
echo "z_err_pct = $&zn_err"
.endc
.end
