* sequencer drive for the RUDDER-QUAD decks

* sequencer on an event-driven 32 MHz clock, with enable rising at ton
* The clock is a d_osc, so its edges force no analog time steps. Icarus
* cannot step back in time, so the sequencer's delay must be longer than the
* largest time step of the bench (tmax of its tran, at most 5 ns). With a
* shorter delay ngspice redoes a step to catch an output, and a redo that is
* cut again stops the run with a time reversal in the Icarus shim. The clock
* leads by the delay less 10 ps, so every output switches 10 ps after
* 10.15 ns + k*31.25 ns. Enable is sampled on the leading grid (5.16 ns +
* k*31.25 ns), which ton=1u clears by 5 ns. The d_osc of ngspice 45 ignores
* rise_delay and fall_delay and switches exactly on its phase.
.subckt seq_drive ENABLE EN_A BOOST PRE READY ton=1u
VOSC osc_ctl 0 0
VEN en_src 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
VRST rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
REN en_src ENABLE 100
RRST rst_src rst_n 100
CEN ENABLE 0 3f
CRST rst_n 0 3f
CREADY READY 0 5f
aclk osc_ctl d_clk clock
ain [ENABLE rst_n] [d_enable d_rst_n] logic_in
aseq [d_enable d_rst_n d_clk] [d_ready d_pre d_boost d_en_a] sequencer
aout [d_en_a d_boost d_pre d_ready] [EN_A BOOST PRE READY] logic_out
.model clock d_osc(cntl_array=[-1 1] freq_array=[32meg 32meg] duty_cycle=0.5 init_phase={360*(0.5-5.16n*32meg)})
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rudder_seq_cosim.vvp"] delay=5n
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)
.ends seq_drive
