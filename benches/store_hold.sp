* offset stores held at their calibrated gate levels

* A store's gate VH sits on a capacitor behind an open switch, so it has no DC
* solution of its own once PR is low. Decks that need an operating point take
* it with PRE high, copy each VH into these sources and close them.
RHOLDB xdut.xpchg.xsb.vh vhold_b 1e15
VHOLDB vhold_b 0 0
RHOLDL xdut.xpchg.xsl.vh vhold_l 1e15
VHOLDL vhold_l 0 0
.csparam vpre={vdd}
