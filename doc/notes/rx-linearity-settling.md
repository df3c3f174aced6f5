# Front-end linearity: settling of the tone benches

## Failure

The first rx_p1db deck copied the schedule of the lna's linearity_p1db deck (60 periods a level, 20 of them for settling). It read an input compression point of -19.2 dBm at tt on the extracted core, close to the plan's -20 dBm, and a gain curve at ss_cold that fell by 3.4 dB and then rose again. With 120 periods a level the gain at ss_cold was still rising by about 0.07 dB every 10 periods at the end of each level.

A held -20 dBm tone at ss_cold over 3 us (a scratch copy of the deck with one level) showed the cause. The tone lowers the mean of RFOUT at once (the lna's own rectification, 37 mV at the start and 84 mV after 3 us). That step passes through Cc to GG, and the transconductor turns it into a rise of GOUT of 460 mV, which pushes its output against VDD. GG and REFG then return over about 1 us, and the gain returns to its small-signal value (-39.25 dB against -39.33 dB at -40 dBm). The stepped sweep was reading that recovery, not the compression of a held tone.

The first rx_im3 deck had a second fault. At -50 to -40 dBm the products sit about 80 dB under the tones, which is under the reltol of 1e-4 that signoff sets and near vntol at RFOUT. At ss_cold the IIP3 of one level drifted by 2 dB within it and read about 4 dB high, and its IM3 slope depended on the levels before it.

## Fix

rx_p1db now holds each level for 3000 periods (1.23 us), and its post step checks that the gain of every level moves by less than 0.05 dB over the last half of its dwell. With 1260 periods the check failed at ss_cold (0.13 dB at -10 dBm). rx_im3 runs with reltol = 1e-6 and vntol = 1e-9 and 600 ns a level, and its post step checks that the IIP3 of every level moves by less than 0.25 dB over the last half of its dwell. The decks now take about 50 and 20 minutes a corner.

The recovery itself belongs to the design. A strong tone that starts at once, for one the start of a blocker's packet, moves GOUT by hundreds of millivolts for about 1 us at ss_cold, and the mixer's switches see that step through Co. No row covers it today.
