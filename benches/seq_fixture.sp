* sequencer drive for the RUDDER-QUAD decks

* sequencer on a 32 MHz clock through bridges with set edges; enable rises at ton
.subckt seq_drive ENABLE EN_A BOOST PRE READY ton=1u
VCLK clk_src 0 pulse(0 {vdd} 10n 200p 200p {15.625n-200p} 31.25n)
VEN en_src 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
VRST rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
RCLK clk_src clk 100
REN en_src ENABLE 100
RRST rst_src rst_n 100
CCLK clk 0 3f
CEN ENABLE 0 3f
CRST rst_n 0 3f
CREADY READY 0 5f
ain [ENABLE rst_n clk] [d_enable d_rst_n d_clk] logic_in
aseq [d_enable d_rst_n d_clk] [d_ready d_pre d_boost d_en_a] sequencer
aout [d_en_a d_boost d_pre d_ready] [EN_A BOOST PRE READY] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rudder_seq_cosim.vvp"] delay=10p
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)
.ends seq_drive
