# Front-end linearity: settling of the tone benches

## Failure

The first rx_p1db deck copied the schedule of the lna's linearity_p1db deck (60 periods a level, 20 of them for settling). It read an input compression point of -19.2 dBm at tt on the extracted core, close to the plan's -20 dBm, and a gain curve at ss_cold that fell by 3.4 dB and then rose again. With 120 periods a level the gain at ss_cold was still rising by about 0.07 dB every 10 periods at the end of each level.

A held -20 dBm tone at ss_cold over 3 us (a scratch copy of the deck with one level) showed the cause. The tone lowers the mean of RFOUT at once (the lna's own rectification, 37 mV at the start and 84 mV after 3 us). That step passes through Cc to GG, and the transconductor turns it into a rise of GOUT of 460 mV, which pushes its output against VDD. GG and REFG then return over about 1 us, and the gain returns to its small-signal value (-39.25 dB against -39.33 dB at -40 dBm). The stepped sweep was reading that recovery, not the compression of a held tone.

The first rx_im3 deck had a second fault. At -50 to -40 dBm the products sit about 80 dB under the tones, which is under the reltol of 1e-4 that signoff sets and near vntol at RFOUT. At ss_cold the IIP3 of one level drifted by 2 dB within it and read about 4 dB high, and its IM3 slope depended on the levels before it.

## Fix

rx_p1db now holds each level for 3000 periods (1.23 us), and its post step checks that the gain of every level moves by less than 0.05 dB over the last half of its dwell. With 1260 periods the check failed at ss_cold (0.13 dB at -10 dBm). rx_im3 runs with reltol = 1e-6 and vntol = 1e-9 and 600 ns a level, and its post step checks that the IIP3 of every level moves by less than 0.25 dB over the last half of its dwell. The decks now take about 50 and 20 minutes a corner.

The recovery itself belongs to the design. A strong tone that starts at once, for one the start of a blocker's packet, moves GOUT by hundreds of millivolts for about 1 us at ss_cold, and the mixer's switches see that step through Co. No row covers it today.

## Rerun with the decks as they stand

`make rx-linearity` (runs of 2026-12-24, extracted core with the transconductor, couplings, match and divider as schematics, three runs at a time on 8 busy cores: 73 to 75 minutes a compression run, about 18 minutes a two-tone run) gave an input compression point of -12.95 dBm at tt and -15.77 dBm at ff_hot, each with every level settled within 0.025 dB. The first form of the deck had read -19.2 dBm at tt, the recovery described above. Four runs failed and stay in `doc/rx_linearity.csv` as failed:

- rx_p1db at ss_cold failed its settling check at the 0 dBm level (+0.058 dB over the last half of the dwell, against 0.05 dB). Read from the levels below it, which all settled within 0.04 dB, the gain rises by 1.7 dB up to -10 dBm and falls 1 dB under its small-signal value at -3.9 dBm, 3.9 dB under the failed level. That reading comes from the failed run's raw file and is not a figure of the record.
- rx_im3 failed at all three corners on its IM3 slope: 1.88 at tt, 2.30 at ss_cold and 2.19 at ff_hot from -50 to -40 dBm, against 3. Each level was settled (its IIP3 moved by under 0.2 dB over the last half of its dwell), and the tones' amplitude moved by under 0.0005 dB across the 200 ns window, so a slow drift leaking into the product bins is not the cause. The cause is numerical. A one-level copy of the deck at -50 dBm and tt read the product at -169.1 dB as the deck does, at -183.6 dB with the step halved to 6.4 ps and at -183.1 dB with reltol 1e-8, vntol 1e-11 and abstol 1e-15 on the 12.8 ps step. So at the deck's 12.8 ps and reltol 1e-6, the integration error stands about 77 dB under the tones and 14 dB over the real product at -50 dBm, and lifts the low levels more than the high ones, which flattens the slope. The corrected -50 dBm level reads an IIP3 of -4.4 to -4.7 dBm. A three-level copy from -35 dBm read an IIP3 of -4.0 dBm at -35 dBm, settled, but its -30 and -25 dBm levels had not settled within 600 ns (the IIP3 still moving by 1.9 dB). These are trial runs outside the record.

The next form of rx_im3 needs a 6.4 ps step, or the tighter tolerances, which double its run time. It also needs levels where the products clear the integration error by 20 dB or more. That form has not been made or run, so the chain has no IIP3 in the record.
