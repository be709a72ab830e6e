RUDDER-QUAD bias start-up from power-down
.include design/rudder_quad.sp
.include benches/fixture.sp
.option klu
.param code=8
.param ton=1u
.param period=31.25n
.csparam half={vdd/2}
.csparam ton={ton}

VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
VINS vins 0 {vdd/2}
RIN vins vin 1k
XT t0 t1 t2 t3 0 trim_pins code={code}
XLD vbp vlp ibp ihp vcm 0 out_loads

* pins as the sequencer drives them: boost for 18 cycles, precharge for 60
VEN en 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
VBO boost 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+18*period} {vdd} {ton+18*period+200p} 0)
VPR pre 0 pwl(0 0 {ton} 0 {ton+200p} {vdd} {ton+60*period} {vdd} {ton+60*period+200p} 0)

XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad

.control
set num_threads=1
save v(en) v(xdut.pdb)
+ @m.xdut.xbias.xnd.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xic01.msky130_fd_pr__nfet_01v8[id]
+ v.xdut.xa.vprobe_xmpxp#branch v.xdut.xa.vprobe_xmnxp#branch v.xdut.xa.vprobe_xmpxn#branch v.xdut.xa.vprobe_xmnxn#branch v.xdut.xa.vprobe_xmnr#branch v.xdut.xa.vprobe_xsr#branch
+ v.xdut.xb.vprobe_xmpxp#branch v.xdut.xb.vprobe_xmnxp#branch v.xdut.xb.vprobe_xmpxn#branch v.xdut.xb.vprobe_xmnxn#branch v.xdut.xb.vprobe_xmnr#branch v.xdut.xb.vprobe_xsr#branch
+ v.xdut.xc.vprobe_xmpxp#branch v.xdut.xc.vprobe_xmnxp#branch v.xdut.xc.vprobe_xmpxn#branch v.xdut.xc.vprobe_xmnxn#branch v.xdut.xc.vprobe_xmnr#branch v.xdut.xc.vprobe_xsr#branch

* The operating point is taken with EN low, so the run starts from the
* all-off state of power-down. Every current settles within 2 us of EN, and
* from 10 us down to 5 us (final window 4 to 5 us) t_start_us moved by at
* most 0.07 ns at the three corners.
tran 1n 5u 0 2n

* find the EN edge and check that PDB follows it
let t_en = -1
meas tran t_en when v(en)=$&half rise=1
if t_en < 0
  echo "error: no EN edge"
  quit 1
end
let t_pdb = -1
meas tran t_pdb when v(xdut.pdb)=$&half rise=1
if t_pdb < t_en or t_pdb > t_en + 100n
  echo "error: no PDB edge within 100 ns of EN"
  quit 1
end

* collect the bias reference, six X stages and three replicas
* The bias block is simulated from its schematic, so its devices are read by
* name. The FDCCII currents come from the drain probes of scripts/startup.py.
let i_bias_ref = abs(@m.xdut.xbias.xnd.msky130_fd_pr__nfet_01v8[id])
let i_bias_rep = abs(@m.xdut.xbias.xic01.msky130_fd_pr__nfet_01v8[id])
foreach cell a b c
  foreach stage xp xn
    let i_{$cell}_mp{$stage} = abs(i(v.xdut.x{$cell}.vprobe_xmp{$stage}))
    let i_{$cell}_mn{$stage} = abs(i(v.xdut.x{$cell}.vprobe_xmn{$stage}))
  end
  let i_{$cell}_mnr = abs(i(v.xdut.x{$cell}.vprobe_xmnr))
  let i_{$cell}_sr = abs(i(v.xdut.x{$cell}.vprobe_xsr))
end

* find the last exit of each current from its 2% band
* The final value is the mean of the last microsecond. Every current starts
* near zero in power-down, so one that is never out of its band after the
* EN edge points at a broken bench and fails too.
let t_last = 0
let n = 0
foreach name bias_ref bias_rep a_mpxp a_mnxp a_mpxn a_mnxn a_mnr a_sr b_mpxp b_mnxp b_mpxn b_mnxn b_mnr b_sr c_mpxp c_mnxp c_mpxn c_mnxn c_mnr c_sr
  let current = i_{$name}
  let final = -1
  meas tran final avg current from=4u to=5u
  if final < 1e-6
    echo "error: no final current in {$name}"
    quit 1
  end
  let error = abs(current - final)/final
  let t_out = -1
  meas tran t_out when error=0.02 cross=last
  if t_out < t_en
    echo "error: {$name} has no band crossing after the EN edge"
    quit 1
  end
  let settle_us = (t_out - t_en)*1e6
  let final_ua = final*1e6
  echo "settle_{$name}_us = $&settle_us"
  echo "final_{$name}_ua = $&final_ua"
  if t_out > t_last
    let t_last = t_out
  end
  let n = n + 1
end
if n <> 20
  echo "error: only $&n currents measured"
  quit 1
end

let t_start_us = (t_last - t_en)*1e6
echo "t_start_us = $&t_start_us"
.endc
.end
