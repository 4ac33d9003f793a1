Copied by make record from build/signoff/balpfm/spec/table.md after make test.

commit 098d07a2848ca56c63d132acc5c76f9f231aae70

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold crossing to hold switch opening, 0.5 mV/ns ramp (transistors) | at most 20 | 15.813 | ns | ss_cold | 13.86 | 15.813 | met |
| whole-circuit conversion error at 100 nA, trim code 16 (transistors, typical) | at least -5, at most 5 | -3.2742 | % | tt | -3.2742 | -3.2742 | met |
| whole-circuit conversion error at 100 nA, trim code 16, inside the trim range (transistors) | at least -16, at most 16 | -10.846 | % | ss_cold | -10.846 | 2.4028 | met |
| supply power at 100 nA without bench references (transistors, typical) | at most 20 | 12.036 | uW | tt | 12.036 | 12.036 | met |
| magnitude of the dark output, not subtracted (transistors, fast and 70 C) | at most 20 | 1.4665 | pA | ff_hot | 1.3655 | 1.4665 | met |
| self-biased comparator start-up after the supply ramp (transistors) | at most 10 | 0.99635 | us | tt | 0.028883 | 0.99635 | met |
| gain error at 100 nA after trim, with mirror mismatch (model) | at least -2, at most 2 | 0.7696 | % | ff_hot sample 7 | -0.6416 | 0.7696 | met |
| gain error at 100 nA before trim, code 16 (model, reported) | no limit | -3.38 | % | tt | -10.857 | 2.5467 | measured (stretch) |
| error of reading from 2 nA to 200 nA after trim (model) | at least -5, at most 5 | -4.4682 | % | ss_cold | -4.4682 | -3.3281 | met |
| error of reading from 2 nA to 200 nA after trim, stretch (model) | at least -3, at most 3 | -4.4682 | % | ss_cold | -4.4682 | -3.3281 | missed (stretch) |
| input-referred noise per frame at 10 nA, comparator and reset noise estimated (model) | at most 50 | 4.942 | pA | tt | 3.54 | 4.942 | met |
| input-referred noise per frame at 10 nA, stretch (model) | at most 30 | 4.942 | pA | tt | 3.54 | 4.942 | met (stretch) |
| model against extracted transistors, mean trip period over eight sub-integrations at 20 nA and 150 nA | at least -1.5, at most 1.5 | -0.2942 | % | ff_hot | -0.2942 | -0.122 | met |
| self-checking bench of the trim search around the model (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate (OpenROAD flow) | at least 0 | 77.035 | ns | tt | 77.035 | 77.035 | met |
| worst hold slack at the slow and fast corners with a 5% derate (OpenROAD flow) | at least 0 | 0.23 | ns | tt | 0.23 | 0.23 | met |
| violations left after detailed routing (OpenROAD flow) | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset pulses less counts read over the eight measured sub-integrations (transistors) | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| charge the photodiode path removes from integ against 100 nA x 80 us (transistors) | at least -0.2, at most 0.2 | -0.060596 | % | ff_hot | -0.060596 | 0.047928 | met |
| charge reaching integ against charge leaving the photodiode through gaps and resets, worst of 2.17, 21.3, 63.7 and 197 nA (transistors) | at least -0.2, at most 0.2 | 0.16667 | % | ff_hot | 0.015175 | 0.16667 | met |
| trim range left at the nearer end after 3-sigma allowances for comparator offset and mirror ratio (transistors) | at least 0 | 13.386 | % | ff_hot | 13.386 | 22.057 | met |
| random offset of the comparator, sigma over fixed-seed mismatch samples (transistors) | at most 2 | 1.8693 | mV | tt, sigma of 100 samples | 1.8693 | 1.8693 | met |
| ratio error of the calibration mirror, sigma over fixed-seed mismatch samples (transistors) | at most 0.3 | 0.41121 | % | tt, sigma of 100 samples | 0.41121 | 0.41121 | missed |
| calibration sink against a tenth of iref, no mismatch (transistors) | at least -0.2, at most 0.2 | 0.11886 | % | ff_hot | 0.086979 | 0.11886 | met |
| calibration sink within 1 % after the supply ramp, inside half the settling frame (transistors) | at most 320 | 24.41 | us | ss_cold | 17.99 | 24.41 | met |
| one-shot bias vbp within 1 % after the supply ramp, inside half the settling frame (transistors) | at most 320 | 32.992 | us | ff_hot | 28.732 | 32.992 | met |
| supply power at 100 nA without bench references, every corner (transistors) | at most 20 | 17.907 | uW | ff_hot | 8.1259 | 17.907 | met |
| count charge at code 16 at 1.62 V and 1.98 V against 1.8 V, the larger shift (transistors) | at least -1, at most 1 | 0.79925 | % | tt | 0.79925 | 0.79925 | met |
