Copied by make record from build/signoff/balpfm/spec/table.md after make test.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold crossing to hold switch opening, 0.5 mV/ns ramp (transistors) | at most 20 | 15.438 | ns | ss_cold | 8.0939 | 15.438 | met on the schematic |
| whole-circuit conversion error at 100 nA, trim code 16 (transistors, typical) | at least -5, at most 5 | -3.4741 | % | tt | -3.4741 | -3.4741 | met on the schematic |
| whole-circuit conversion error at 100 nA, trim code 16, inside the trim range (transistors) | at least -16, at most 16 | -13.191 | % | ss_cold | -13.191 | 8.8311 | met on the schematic |
| supply power at 100 nA without bench references (transistors, typical) | at most 20 | 15.582 | uW | tt | 15.582 | 15.582 | met on the schematic |
| magnitude of the dark output, not subtracted (transistors, fast and 70 C) | at most 20 | 1.3775 | pA | ff_hot | 1.332 | 1.3775 | met on the schematic |
| self-biased comparator start-up after the supply ramp (transistors) | at most 10 | 0.81701 | us | tt | 0.75056 | 0.81701 | met on the schematic |
| gain error at 100 nA after trim, with mirror mismatch (model) | at least -2, at most 2 | -1.1304 | % | tt sample 8 | -1.1304 | 0.7996 | met on the schematic |
| gain error at 100 nA before trim, code 16 (model, reported) | no limit | -3.5371 | % | tt | -13.301 | 9.0913 | measured on the schematic (stretch) |
| error of reading from 2 nA to 200 nA after trim (model) | at least -5, at most 5 | -2.5 | % | ss_cold | -2.5 | -1.75 | met on the schematic |
| error of reading from 2 nA to 200 nA after trim, stretch (model) | at least -3, at most 3 | -2.5 | % | ss_cold | -2.5 | -1.75 | met on the schematic (stretch) |
| input-referred noise per frame at 10 nA, comparator and reset noise estimated (model) | at most 50 | 3.996 | pA | ss_cold | 2.817 | 3.996 | met on the schematic |
| input-referred noise per frame at 10 nA, stretch (model) | at most 30 | 3.996 | pA | ss_cold | 2.817 | 3.996 | met on the schematic (stretch) |
| model against extracted transistors, mean trip period over eight sub-integrations at 20 nA and 150 nA | at least -1.5, at most 1.5 | -0.668 | % | ff_hot | -0.668 | 0.2432 | met on the schematic |
| self-checking bench of the trim search around the model (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate (OpenROAD flow) | at least 0 | 77.134 | ns | tt | 77.134 | 77.134 | met |
| worst hold slack at the slow and fast corners with a 5% derate (OpenROAD flow) | at least 0 | 0.219 | ns | tt | 0.219 | 0.219 | met |
| violations left after detailed routing (OpenROAD flow) | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset pulses less counts read over the eight measured sub-integrations (transistors) | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| charge the photodiode path removes from integ against 100 nA x 80 us (transistors) | at least -0.2, at most 0.2 | -0.092202 | % | ss_cold | -0.092202 | 0.003782 | met on the schematic |
| trim range left at the nearer end after 3-sigma allowances for comparator offset and mirror ratio (transistors) | at least 0 | 4.1698 | % | ff_hot | 4.1698 | 16.129 | met on the schematic |
| random offset of the comparator, sigma over fixed-seed mismatch samples (transistors) | at most 2 | 1.7353 | mV | tt, sigma of 100 samples | 1.7353 | 1.7353 | met |
| ratio error of the calibration mirror, sigma over fixed-seed mismatch samples (transistors) | at most 0.3 | 0.44219 | % | tt, sigma of 100 samples | 0.44219 | 0.44219 | missed on the schematic |
| calibration sink against a tenth of iref, no mismatch (transistors) | at least -0.2, at most 0.2 | 0.1233 | % | ff_hot | 0.094005 | 0.1233 | met on the schematic |
| calibration sink within 1 % after the supply ramp, inside half the settling frame (transistors) | at most 320 | 28.01 | us | tt | 20.49 | 28.01 | met on the schematic |
| one-shot bias vbp within 1 % after the supply ramp, inside half the settling frame (transistors) | at most 320 | 31.946 | us | ff_hot | 27.664 | 31.946 | met on the schematic |
