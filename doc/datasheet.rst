RUDDER-QUAD datasheet
=====================

RUDDER-QUAD is a duty-cycled continuous-time biquad for the receive path of an
ultrasonic time-of-flight sensor, on SKY130 at 1.8 V. It gives a band-pass
centred on 1.0 MHz with Q = 1 and the matching low-pass. You power it only
around each ping: from enable, both outputs are settled within 3 us, and a
SystemVerilog sequencer on your 32 MHz clock raises ``ready`` once they are.

The filter is the three-FDCCII biquad with four grounded resistors and two
grounded capacitors, f0 = 1/(2 pi R C) and Q = sqrt(R1 C1 / R2 C2). Each FDCCII
has class-AB X followers whose gate level shift is set by a full-size replica
of the output stage. An offset store on each integrating node measures, during
the precharge, the current that the Z copies would leave on it and holds a
correction from the release on, so the outputs start at their DC level.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VIN
     - analog in
     - filter input, DC level at VCM
   * - VCM
     - analog in
     - mid-supply reference, vdd/2, from up to 200 Ohm
   * - IBIAS
     - current in
     - 10 uA into the pin from a source on VDD; opened in power-down
   * - EN
     - logic in
     - enable, from the sequencer (``en_a``)
   * - BOOST
     - logic in
     - bias boost slot, from the sequencer
   * - PRE
     - logic in
     - precharge and offset-store slot, from the sequencer
   * - T0 to T3
     - logic in
     - trim code 0 to 15, T0 the least significant bit
   * - VBP
     - analog out
     - band-pass output, up to 1 pF
   * - VLP
     - analog out
     - low-pass output, up to 1 pF
   * - IBP
     - current out
     - band-pass current copy (it includes the current of the VBP load)
   * - IHP
     - current out
     - high-pass current copy, 3 % above HP/R4

The sequencer ``rudder_seq`` (``rtl/rudder_seq.sv``) has the ports ``clk``,
``rst_n``, ``enable`` in and ``en_a``, ``boost``, ``pre``, ``ready`` out.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Clock of the sequencer
     - 32 MHz
   * - Input level for the THD figure
     - 200 mVpp at 100 kHz on the low-pass
   * - Output loads
     - 1 pF on VBP and VLP, 10 kOhm to VCM on IBP and IHP

VIN must sit at VCM and be quiet during the precharge slot, because the
offset store takes whatever current flows then, an input offset or a
ring-down included, as the error to cancel.

Wake-up sequence
----------------

.. list-table::
   :header-rows: 1

   * - Cycle after enable (32 MHz)
     - Time
     - Step
   * - 0
     - 0
     - enable synchronised, the filter leaves power-down
   * - 0 to 18
     - 0 to 0.56 us
     - boost: the bias lines are charged by copies of their own branches, the
       integrating nodes are held at VCM, the offset stores are preset
   * - 18 to 60
     - 0.56 us to 1.88 us
     - precharge: the nodes stay at VCM through the sense resistors, and each
       offset store settles its correction
   * - 60
     - 1.88 us
     - release: the stores hold, the filter runs
   * - 94
     - 2.94 us
     - ``ready`` rises; both outputs are within 2 mV of their final values

``ready`` falls within three cycles of enable falling, and any low of enable
restarts the sequence from cycle 0.

Hold time of the offset stores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After release each offset store holds its correction on a 1.15 pF capacitor,
which leakage discharges. The specification gives no receive window, and the
rows judge the offsets only in the first 10 us. Two copies of the iq deck of
the CI run of commit 0436744, run to 1 ms with no input (transistors, FDCCII
extracted, no mismatch; scratch decks, not committed), gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held gates, drop over 1 ms
     - BP offset, 10 us to 1010 us
     - LP offset, 10 us to 1010 us
   * - tt_027C_1v80
     - 0.69 mV and 0.61 mV
     - 2.10 mV to 1.23 mV
     - -10.46 mV to -8.64 mV
   * - ff_085C_1v98
     - 4.10 mV and 3.90 mV
     - 10.98 mV to 6.08 mV
     - -13.77 mV to -3.88 mV

The drift was close to linear at ff_085C_1v98, about 5 mV/ms on BP and
10 mV/ms on LP. Windows longer than 1 ms were not simulated. These runs
predate the present stores, whose hold switches are lvt with the amplifier
output parked at VCM in hold, and they have not been repeated on them. For a longer
receive window, wake the filter again (a low of enable) before the outputs
have drifted further than the application allows: the precharge then takes
a new correction.

Trim
----

R1 and R2 are one tapped string each, R = 40 kOhm x (0.76 + 0.032 code) with
its switch, on a common code, so the code moves f0 without moving Q. Search
the code at 27 C and 1.8 V for each part, and hold it over supply and
temperature. Throughout this datasheet the band-pass f0 is the frequency of
the peak of |VBP/VIN|. The project's search (``scripts/trim.py``) takes it
from the ac response of ``benches/trim.sp``, with the offset stores
calibrated at each code, on 200 points a decade with the maximum refined by a
parabola in log f. It runs code 7, estimates the code from the R law, and
then runs the codes either side of the estimate in one deck. It picks the
code nearest 1 MHz, exactly as a search over every code would, and ends at
code 6 at tt, 0 at ss and 15 at ff. The node padding centres the range over
the corners: f0 at code 0 at ss and at code 15 at ff lie equally far from
the limits of f0_trimmed in sigma over the mismatch run.

Over the fixed-seed mismatch run the trimmed f0 stays within the limits.
The tone bench of ``make mismatch`` (30 samples at each corner, FDCCII
extracted, the other blocks schematic), run with ``signoff sim`` on the
circuits of commit 19e7e69, ended at 972.1 kHz to 1020.5 kHz at
ss_n40C_1v62, 983.4 kHz to 1017.6 kHz at tt_027C_1v80 and 987.8 kHz to
1019.2 kHz at ff_085C_1v98. Both ends of the range are 2.6 sigma from the
limits over the samples, which is too close for another draw of the same
size, so it stands open in ``signoff/pending`` (sigma_margins).

Results
-------

The rows down to z_gain_error are from the CI run of commit 2e529fe on a
fresh clone (``signoff run`` of ``signoff/rudder_quad.toml`` and
``signoff/fdccii.toml``). The rows of the whole filter ran on the
transistors with the FDCCII extracted (capacitance only) and every other
block schematic. The rows with samples take the fixed-seed mismatch run: 30
samples at tt_027C_1v80, and 10 at ss_n40C_1v62 and ff_085C_1v98 for the
rows whose names end in ``_corners`` or ``_slow``. The last five rows come
from ``make mismatch`` (30 samples at each corner), on the commit that the
Source column names.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
     - At
     - Source
     - Status
   * - f0_trimmed
     - 1011.424 kHz
     - at least 970, at most 1030
     - ss_n40C_1v62
     - transistors, FDCCII extracted
     - met
   * - f0_drift
     - 1039.814 kHz
     - at least 920, at most 1080
     - ss_n40C_1v62 temp=-40 vdd=1.98
     - transistors, FDCCII extracted
     - met
   * - bp_peak_gain
     - 0.263817 dB
     - at least -0.6, at most 0.6
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - wake_up
     - 2.45024 us
     - at most 3
     - ss_n40C_1v62
     - transistors, FDCCII extracted
     - met
   * - x_iq_corners
     - 2.78647 %
     - at most 25
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - x_iq_mismatch
     - 23.1152 %
     - at most 25
     - tt_027C_1v80 sample 21
     - transistors, FDCCII extracted
     - met
   * - lp_thd
     - -50.2767 dBc
     - at most -46
     - ss_n40C_1v62
     - transistors, FDCCII extracted
     - met
   * - i_active
     - 978.448 uA
     - at most 1000
     - tt_027C_1v80
     - transistors, FDCCII extracted
     - met
   * - i_powerdown
     - 0.169563 uA
     - at most 1
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - ready_cycles
     - 94.3251 cycles
     - at most 96
     - tt_027C_1v80
     - transistors, FDCCII extracted
     - met
   * - ready_after_settle
     - 497.423 ns
     - at least 0
     - ss_n40C_1v62
     - transistors, FDCCII extracted
     - met
   * - response_typ
     - 0.490318 dB
     - at most 1
     - tt_027C_1v80
     - transistors, FDCCII extracted
     - met
   * - tone_bp
     - -0.2765 dB
     - at least -1.5, at most 1.5
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - x_loop_pm
     - 61.4578 deg
     - at least 60
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - bias_loop_pm
     - 63.9557 deg
     - at least 60
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - bias_startup
     - 1.95797 us
     - at most 5
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - model_f0
     - 1.20861 %
     - at least -3, at most 3
     - ss_n40C_1v62
     - model against the transistors
     - met
   * - seq_bench
     - 0
     - at most 0
     - tt_027C_1v80
     - sequencer RTL with the model, Icarus
     - met
   * - seq_reset
     - 0
     - at most 0
     - tt_027C_1v80
     - sequencer RTL, Icarus
     - met
   * - flow_violations
     - 0
     - at most 0
     - tt_027C_1v80
     - sequencer, OpenROAD flow
     - met
   * - flow_setup_slack
     - 23.08 ns
     - at least 0
     - tt_027C_1v80
     - sequencer, OpenROAD flow
     - met
   * - flow_hold_slack
     - 0.15 ns
     - at least 0
     - tt_027C_1v80
     - sequencer, OpenROAD flow
     - met
   * - overload_recovery
     - 1.93555 us
     - at most 3
     - ss_n40C_1v62
     - transistors, FDCCII extracted
     - met
   * - bp_offset
     - 29.5725 mV
     - at least -50, at most 50
     - tt_027C_1v80 sample 18
     - transistors, FDCCII extracted
     - met
   * - lp_offset
     - 24.7683 mV
     - at least -50, at most 50
     - tt_027C_1v80 sample 25
     - transistors, FDCCII extracted
     - met
   * - lp_thd_mismatch
     - -65.7984 dBc
     - at most -46
     - tt_027C_1v80 sample 26
     - transistors, FDCCII extracted
     - met
   * - bp_offset_corners
     - 10.9225 mV
     - at least -50, at most 50
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - lp_offset_corners
     - 12.9074 mV
     - at least -50, at most 50
     - ss_n40C_1v62
     - transistors, FDCCII extracted
     - met
   * - i_wake_mean
     - 937.695 uA
     - at most 1000
     - tt_027C_1v80
     - transistors, FDCCII extracted
     - met
   * - cal_loop_pm
     - 60.6335 deg
     - at least 60
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - met
   * - wake_up_mismatch_corners
     - 2.80177 us
     - at most 3
     - ss_n40C_1v62 sample 2
     - transistors, FDCCII extracted
     - met
   * - ready_after_settle_mismatch_corners
     - 145.89 ns
     - at least 0
     - ss_n40C_1v62 sample 2
     - transistors, FDCCII extracted
     - met
   * - bp_offset_mismatch_corners
     - -28.7329 mV
     - at least -50, at most 50
     - ss_n40C_1v62 sample 2
     - transistors, FDCCII extracted
     - met
   * - lp_offset_mismatch_corners
     - 31.8348 mV
     - at least -50, at most 50
     - ss_n40C_1v62 sample 3
     - transistors, FDCCII extracted
     - met
   * - lp_thd_mismatch_slow
     - -44.6321 dBc
     - at most -46
     - ss_n40C_1v62 sample 8
     - transistors, FDCCII extracted
     - missed
   * - wake_up_fast
     - 2.4502 us
     - at most 1.5
     - ss_n40C_1v62
     - transistors, FDCCII extracted
     - missed (stretch)
   * - bp_noise
     - 1071.3 uV
     - at most 150
     - ff_085C_1v98
     - transistors, FDCCII extracted
     - missed (stretch)
   * - z_gain_error
     - 0.902288 %
     - at least -1, at most 1
     - ss_n40C_1v62
     - FDCCII alone, extracted
     - met
   * - wake_up_mismatch
     - 2.7734 us
     - at most 3
     - ss_n40C_1v62 sample 2
     - transistors, FDCCII extracted (make mismatch, commit be18722)
     - met
   * - ready_after_settle_mismatch
     - 174.22 ns
     - at least 0
     - ss_n40C_1v62 sample 2
     - transistors, FDCCII extracted (make mismatch, commit be18722)
     - met
   * - bp_peak_gain_mismatch
     - -0.38006 dB
     - at least -0.6, at most 0.6
     - ss_n40C_1v62 sample 11
     - transistors, FDCCII extracted (make mismatch, commit be18722)
     - met
   * - tone_bp_mismatch
     - -0.331 dB
     - at least -1.5, at most 1.5
     - ff_085C_1v98 sample 24
     - transistors, FDCCII extracted (tone bench of make mismatch, commit 19e7e69)
     - met
   * - f0_trimmed_mismatch
     - 972.14 kHz
     - at least 970, at most 1030
     - ss_n40C_1v62 sample 17
     - transistors, FDCCII extracted (tone bench of make mismatch, commit 19e7e69)
     - met

The overload_recovery row is the time after a 5-cycle rail-to-rail burst
at 1 MHz, with a 5 mV threshold shift of each sign on cell C's input pair,
from the end of the burst until both outputs are within 2 mV. Other
overloads were not simulated, so size any blanking after a transmit burst
of another shape from your own simulation.

The stretch rows wake_up_fast (1.5 us) and bp_noise (150 uV) are missed;
they gate nothing. The sequencer releases the outputs at cycle 60 of the
32 MHz clock, 1.875 us after enable, to give the offset store its settling
time (design review, finding P6), so the wake-up cannot come under 1.5 us
with this sequence. The noise bench gives 932 uV to 1071 uV at the three
corners; the design review's noise budget (finding R10) put the Z copies
alone at about 280 uV, and no change to reach 150 uV was made.

The row lp_thd_mismatch_slow misses -46 dBc in one sample of ten at
ss_n40C_1v62 after three recorded attempts, and stands in
``signoff/pending`` with its best figure. The wake-up, ready and band-pass
peak rows of ``make mismatch`` are those of a whole run on commit be18722,
which ended SIGNOFF PASS. They were not run again over 30 samples after the
node padding grew on commit 19e7e69. The tone and trimmed f0 rows were run
again on 19e7e69 with the tone bench of ``make mismatch`` at every corner.
Several figures met in every sample sit only 2.2 to 3.5 sigma from their
limits over the samples, and stand open as sigma_margins in
``signoff/pending``.

Curves
------

The curves were drawn by ``scripts/datasheet_plots.py`` from the CI run of
commit 2e529fe. The responses, the wake-up and the spectrum re-run its ac
deck at the three corners and its wake and thd decks at tt_027C_1v80 with
their data written out. The f0 curve reads the band-pass response that the
ac bench wrote at every code, each at its corner's own temperature and
supply (not at the 27 C and 1.8 V of the trim search). They come from the
transistors with the FDCCII extracted.
The layout picture is drawn by ``layout/picture.py`` from the GDS that
``make build`` draws on commit 0523cdc, whose layout script is that of
0436744.

.. image:: response.png
   :alt: band-pass and low-pass responses at three corners

.. image:: f0_code.png
   :alt: band-pass f0 against trim code at three corners

.. image:: wake.png
   :alt: wake-up waveform with ready

.. image:: lp_spectrum.png
   :alt: low-pass spectrum at 200 mVpp

Layout
------

.. image:: fdccii_layout.png
   :alt: FDCCII layout

The FDCCII is drawn by ``layout/fdccii.py`` (132 um x 297 um) and signed off on
its own by ``signoff/fdccii.toml``: zero DRC errors in KLayout and Magic, an
LVS match in netgen, and its Z current-gain error at 1 MHz within 1 % on the
extraction at every corner. The other blocks are schematic.
