# Wake-up bench: reltol 1e-3

## Failure

With the routed sequencer at transistor level (704 PSP devices) in the wakeup and sleep benches, a clean clone's CI took 50 min 17 s on an idle 8-core machine (spec 2031 s, faults 832 s), against the specification's 30 min. The wakeup bench alone took 19 to 20 minutes a corner at the sign-off's reltol of 1e-4, and most of that is the clock: each edge of the transistor-level logic costs about 3.6 s of simulation at ss_cold, whatever the step limit.

## Fix

The logic at transistor level now runs in the wakeup bench alone, with the clock in two short bursts (143 cycles around the wake-up and 30 around the sleep entry), and the sleep bench is analog. The wakeup bench also sets its own `.options reltol=1e-3` after the header, which halves its run time. That tolerance stays only because a run at every corner gives the same row figures with both settings.

`make tolerance` runs the bench as it stands (reltol 1e-3) and a copy without that line (`wakeup_tight`, the sign-off's 1e-4 from `[spice]`), at the five corners on nerveless_rx with the extracted core and the transconductor, couplings, match and divider as schematics. Runs of 2026-12-24, three at a time beside five to seven other simulations on the 8 cores (load about 8 throughout), so every run had a core but the times are those of a loaded machine:

| Corner | reltol | Run time | READY after EN | RFOUT settled | GOUT settled | READY margin | Gain after READY | DVDD in ON | DVDD asleep, clock running | DVDD, clock stopped | BIAS_EN fall after EN |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1e-3 | 809 s | 4.0942 us | 1.7867 us | 3.3302 us | 0.7641 us | 15.5181 dB | 12.745 uA | 10.348 uA | 11.13 nA | 0.88 ns |
| tt | 1e-4 | 1555 s | 4.0942 us | 1.7866 us | 3.3291 us | 0.7651 us | 15.5182 dB | 12.505 uA | 10.133 uA | 11.13 nA | 0.86 ns |
| ss_cold | 1e-3 | 791 s | 4.0944 us | 1.6754 us | 3.3766 us | 0.7178 us | 12.1912 dB | 11.412 uA | 9.424 uA | 1.57 nA | 1.22 ns |
| ss_cold | 1e-4 | 1694 s | 4.0944 us | 1.6753 us | 3.3754 us | 0.7190 us | 12.1936 dB | 11.357 uA | 9.404 uA | 1.60 nA | 1.19 ns |
| ff_hot | 1e-3 | 934 s | 4.0941 us | 1.5379 us | 3.2033 us | 0.8908 us | 16.4687 dB | 14.520 uA | 11.935 uA | 523.1 nA | 0.67 ns |
| ff_hot | 1e-4 | 1753 s | 4.0941 us | 1.5379 us | 3.2006 us | 0.8935 us | 16.4687 dB | 14.164 uA | 11.664 uA | 523.2 nA | 0.66 ns |
| sf_cold | 1e-3 | 975 s | 4.0943 us | 2.2952 us | 3.2893 us | 0.8050 us | 13.7163 dB | 11.905 uA | 9.715 uA | 8.05 nA | 0.98 ns |
| sf_cold | 1e-4 | 1623 s | 4.0943 us | 2.2952 us | 3.2869 us | 0.8074 us | 13.7163 dB | 11.730 uA | 9.596 uA | 8.06 nA | 0.96 ns |
| fs_hot | 1e-3 | 925 s | 4.0942 us | 1.8293 us | 3.1948 us | 0.8994 us | 16.0956 dB | 13.345 uA | 11.069 uA | 81.33 nA | 0.82 ns |
| fs_hot | 1e-4 | 1498 s | 4.0942 us | 1.8297 us | 3.1919 us | 0.9023 us | 16.0956 dB | 13.109 uA | 10.798 uA | 81.34 nA | 0.80 ns |

The three rows of the bench read the same with both settings: READY to the fifth digit, the margin within 3 ns (the looser setting reads GOUT's settling 1 to 3 ns later, so its margin is the smaller), and the gain within 0.003 dB. The printed DVDD currents with the clock running, which no row judges, read 0.5 to 2.7 % higher at 1e-3; the currents with the clock stopped and BIAS_EN's fall agree within 2 % and 0.03 ns. The run time falls to 47 to 62 % of that at 1e-4.

These runs were made with N_SETTLE at 32 cycles (READY 4.09 us after EN) and a first clock burst of 143 cycles. N_SETTLE then went to 44 cycles and the burst to 155 (`doc/notes/ready-against-gout.md`). That adds twelve clock cycles in SETTLE, where the analog part is already awake, and moves READY and the window of the DVDD current in ON, so the comparison was not repeated.

For comparison, an earlier form of the deck (driving nerveless_lna, one clock train of 150 cycles) took 20.0 min at 1e-4 and 10.8 min at 1e-3 at ss_cold on an idle machine, with the same READY and settling and DVDD currents within 0.6 %.

Only this bench carries the looser setting; every other bench runs at the sign-off's 1e-4. Of the cases of `make wakeup-cases`, the four with DVDD at one end of its range and VDD at the other run this bench and so its 1e-3; the EN-toggle case (`runs/wakeup_toggle.sp`, on nerveless_rx) runs at 1e-4, and so do the late-VDD and absent-DVDD cases, which still drive nerveless_lna.
