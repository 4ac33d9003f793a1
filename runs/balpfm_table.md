Copied by make record from build/signoff/balpfm/spec/table.md after make test.

commit f7f83f81f97de3beb7d815d49886dc1489657290

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold crossing to hold switch opening, 0.5 mV/ns ramp (transistors) | at most 20 | 15.813 | ns | ss_cold | 13.86 | 15.813 | met on the schematic |
| whole-circuit conversion error at 100 nA, trim code 16 (transistors, typical) | at least -5, at most 5 | -3.2611 | % | tt | -3.2611 | -3.2611 | met on the schematic |
| whole-circuit conversion error at 100 nA, trim code 16, inside the trim range (transistors) | at least -16, at most 16 | -10.849 | % | ss_cold | -10.849 | 2.4897 | met on the schematic |
| supply power at 100 nA without bench references (transistors, typical) | at most 20 | 11.881 | uW | tt | 11.881 | 11.881 | met on the schematic |
| magnitude of the dark output, not subtracted (transistors, fast and 70 C) | at most 20 | 1.4655 | pA | ff_hot | 1.3755 | 1.4655 | met on the schematic |
| self-biased comparator start-up after the supply ramp (transistors) | at most 10 | 0.6009 | us | tt | 0.040247 | 0.6009 | met on the schematic |
| gain error at 100 nA after trim, with mirror mismatch (model) | at least -2, at most 2 | -1.0069 | % | ff_hot sample 2 | -1.0069 | 1.0015 | met on the schematic |
| gain error at 100 nA before trim, code 16 (model, reported) | no limit | -3.364 | % | tt | -10.857 | 2.6903 | measured on the schematic (stretch) |
| error of reading from 2 nA to 200 nA after trim (model) | at least -5, at most 5 | -4.4682 | % | ss_cold | -4.4682 | -3.3281 | met on the schematic |
| error of reading from 2 nA to 200 nA after trim, stretch (model) | at least -3, at most 3 | -4.4682 | % | ss_cold | -4.4682 | -3.3281 | missed on the schematic (stretch) |
| input-referred noise per frame at 10 nA, comparator and reset noise estimated (model) | at most 50 | 5.031 | pA | tt | 3.93 | 5.031 | met on the schematic |
| input-referred noise per frame at 10 nA, stretch (model) | at most 30 | 5.031 | pA | tt | 3.93 | 5.031 | met on the schematic (stretch) |
| model against extracted transistors, mean trip period over eight sub-integrations at 20 nA and 150 nA | at least -1.5, at most 1.5 | -0.2939 | % | ff_hot | -0.2939 | -0.101 | met on the schematic |
| self-checking bench of the trim search around the model (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate (OpenROAD flow) | at least 0 | 77.035 | ns | tt | 77.035 | 77.035 | met |
| worst hold slack at the slow and fast corners with a 5% derate (OpenROAD flow) | at least 0 | 0.23 | ns | tt | 0.23 | 0.23 | met |
| violations left after detailed routing (OpenROAD flow) | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset pulses less counts read over the eight measured sub-integrations (transistors) | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| charge the photodiode path removes from integ against 100 nA x 80 us (transistors) | at least -0.2, at most 0.2 | -0.051233 | % | ff_hot | -0.051233 | 0.049459 | met on the schematic |
| charge reaching integ against charge leaving the photodiode through gaps and resets, worst of 2.17, 21.3, 63.7 and 197 nA (transistors) | at least -0.2, at most 0.2 | 0.16527 | % | ff_hot | 0.014739 | 0.16527 | met on the schematic |
| trim range left at the nearer end after 3-sigma allowances for comparator offset and mirror ratio (transistors) | at least 0 | 13.279 | % | ff_hot | 13.279 | 22.042 | met on the schematic |
| random offset of the comparator, sigma over fixed-seed mismatch samples (transistors) | at most 2 | 1.8693 | mV | tt, sigma of 100 samples | 1.8693 | 1.8693 | met |
| ratio error of the calibration mirror, sigma over fixed-seed mismatch samples (transistors) | at most 0.3 | 0.44219 | % | tt, sigma of 100 samples | 0.44219 | 0.44219 | missed on the schematic |
| calibration sink against a tenth of iref, no mismatch (transistors) | at least -0.2, at most 0.2 | 0.1233 | % | ff_hot | 0.094005 | 0.1233 | met on the schematic |
| calibration sink within 1 % after the supply ramp, inside half the settling frame (transistors) | at most 320 | 28.01 | us | tt | 20.49 | 28.01 | met on the schematic |
| one-shot bias vbp within 1 % after the supply ramp, inside half the settling frame (transistors) | at most 320 | 31.946 | us | ff_hot | 27.664 | 31.946 | met on the schematic |
| supply power at 100 nA without bench references, every corner (transistors) | at most 20 | 17.715 | uW | ff_hot | 8.0027 | 17.715 | met on the schematic |
| count charge at code 16 at 1.62 V and 1.98 V against 1.8 V, the larger shift (transistors) | at least -1, at most 1 | 0.82524 | % | tt | 0.82524 | 0.82524 | met on the schematic |
