# Timestep too small in the gate-level wake-up

The wakeup and sleep benches run the routed lna_wake as 704 transistors of the kit's standard-cell SPICE beside the extracted core. Their first form allowed the transient a step of up to 10 ns, as the analog benches do. At tt, sf_cold and fs_hot the wakeup bench finished, but at ss_cold and ff_hot ngspice stopped with "Timestep too small" (a step of 1.25e-20 s) on a rising clock edge, at 2.46 us at ss_cold and 4.59 us at ff_hot, naming RFIN, M or a node inside a flip-flop as the one in trouble.

Trial runs (`signoff sim` of copies of the deck, 2026-12-23) narrowed it down:

| Change | ss_cold |
|---|---|
| the deck as it was | stops at 2.46 us |
| enables driven from sources, the logic left beside the core | stops at 2.46 us, in the BIAS_EN flip-flop |
| the logic alone, no analog part | stops at 2.12 us, in the BIAS_EN flip-flop |
| the analog wake bench with a 32 MHz pulse source on a resistor only | runs to the end |
| gmin 1e-10, rshunt 1e12 or 1e9, itl4 100, rseries on the inductors, sparse solver, trapezoidal integration, reltol 1e-3, no tone source, 1 ns clock edges, ideal or damped DVDD | each still stops on a clock edge |
| the step held to 2 ns | stops at 2.15 us |
| the step held to 1 ns | runs to the end, the whole bench and the logic alone; the logic alone also at ff_hot, sf_cold, fs_hot and ss, 1.14 V, 85 C |

The failure is in the transistor-level flip-flops, which cannot be solved when a step of several nanoseconds lands on a clock edge, and the cascade of ever smaller steps then shows up at the stiffest node, the LC of the match. The cause inside ngspice was not traced further.

Fix: the wakeup and sleep benches hold the transient step to 1 ns (`tran ... 0 1n`), and the supply-case decks in `runs/` do the same. A run takes about 11 minutes a corner, most of it in the clock edges, so each bench stops its clock once the registers only hold.
