# Design failures

Each entry is a failure met while designing, with its cause and the fix. The run that showed it is named.

## Switch Vce overshoot at turn-off (hs_outstage)
- Seen: the switching device reached 1.505 V at fast_cold, 4.7 V, in the output stage's block testbench (`benches/blocks/outstage_tt.sp` with the fast_cold models), against 1.19 V static.
- Cause: C22, the lower capacitor of the B2 divider, was sized as if B2 saw only the divider. Q2's Ccb (35 fF for 2 x Nx=10) ties B2 to X2, which moves with 0.6 of the swing, so B2 overshot when the stack turned off and dragged X1 up.
- Fix: C22 = (C21 (1 - k2) + Ccb2 (k3 - k2))/k2, rounded up to 190 fF so that B2 is slightly over-damped. The same run gave 1.43 V.

## Switch on-state Vce below 0.5 V at slow_hot (hs_outstage)
- Seen: 0.26 V least on-state Vce of the switching pair at slow_hot, 4.3 V, in the same testbench with k3 = 0.61 and k2 = 0.28.
- Cause: delta, the Vbe step between a cascode at 37.5 mA and at the 1 mA keep-alive current, is 0.14 V at tt and 0.18 V at slow_hot, not 0.1 V. At 1.9 mA per emitter unit the on device adds high-injection and series drops to the ideal 94 mV.
- Fix: the ratios follow k = 1/3 - delta/S and 2/3 - delta/S at slow_hot, so k3 = 0.575 and k2 = 0.24. The bias strings keep their ends (Vt + 3 Vbe and Vt + 1.5 Vbe) and only their taps move. The same run then gave 0.42 V with the testbench's fixed switch drive, which holds Vt 75 mV above the bias cell's.

## Bandwidth of the output stage at slow_hot
- Seen: 9.07 GHz for the output stage alone at slow_hot, before the pre-driver's poles.
- Cause: the compensated B3 divider (75 fF and 80 fF) adds about 45 fF to each output node.
- Fix: the B3 divider's capacitors were halved in area (37 fF and 40 fF). Its high-frequency ratio rises from 0.58 to 0.64, which costs 20 mV of peak Vce at the top cascode and gives 9.6 GHz for the stage alone.
