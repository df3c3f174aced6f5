# READY against GOUT

## Failure

READY was judged against RFOUT alone, while the mixer takes its signal from GOUT. GOUT settles later than RFOUT. REFG charges from its own divider without a bypass, and it carries the coupling cap and the transconductor's gate side beside its own 2 pF. The 45 ns high-pass at GG also passes the last of RFOUT's settling after the bypass opens, times A0. On the schematic core at sf_cold, with BIAS_EN and FAST_EN at the sequencer's own times, GOUT settled 4.53 us after EN, 0.41 us after READY.

The wakeup bench now drives nerveless_rx, and ready_margin is READY less the later of RFOUT's and GOUT's settling within 5 mV for good. With N_SETTLE at 32 cycles (READY 4.09 us after EN), on the extracted core, GOUT settled 3.19 to 3.38 us after EN at the five corners and the margin was 0.72 (ss_cold) to 0.90 us (fs_hot) (`make tolerance`, reltol 1e-3, runs of 2026-12-24). At the nine crossings (`make crossings`, same day) the margin fell to 0.34 us at sf, 1.14 V and 85 C and to 0.09 us at ff transistors with wcs passives (ff_wcs). There GOUT settled 4.00 us after EN, 0.91 us after the bypass opened. It was still 12 mV low 0.1 us after the opening and closed in on its final value with a time constant of about 1 us, while RFOUT had settled 2.13 us after EN. The row was met, but 0.09 us is under the 0.2 us that the sequencer's counts keep as a margin.

## Fix

N_SETTLE is 44 cycles (1.375 us) in place of 32, so READY comes 4.47 us after EN. Against the ff_wcs run that is 0.47 us after GOUT has settled, and 0.53 us inside the 5 us of ready_time. The reason stands beside the parameter in `rtl/lna_wake.sv`. The clock bursts of the benches that wait for READY grew by the same 12 cycles: the wakeup bench's first burst to 155 cycles, the toggle case to 342 and the late-VDD case to 162. The wakeup bench reads the DVDD current in ON from 6.5 to 6.75 us, after the new READY. The routed block has 64 cells in place of 69, and its worst slacks are 0.296 ns (slow) and 0.125 ns (fast). The Icarus bench passes 6483 checks with no failure.

After the change (extracted core, reltol 1e-3): READY comes 4.47 us after EN at every corner. At the five corners it comes 1.09 us (ss_cold) to 1.27 us (fs_hot) after both outputs have settled (clean-clone `.ci/run` of 2026-12-24). At the nine crossings it comes 0.47 us (ff_wcs) to 1.25 us after them (`make crossings`, `doc/crossings.rst`). In the EN-toggle case at tt it comes 1.09 us after them, and in the DVDD-range cases 1.09 to 1.27 us after them (`make wakeup-cases`, `doc/wakeup_cases.rst`).
