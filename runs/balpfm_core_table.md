Copied by make record from build/signoff/balpfm_core/spec/table.md after make test.

commit 098d07a2848ca56c63d132acc5c76f9f231aae70

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold crossing to hold switch opening, 0.5 mV/ns ramp (extracted core) | at most 20 | 15.904 | ns | ss_cold | 13.904 | 15.904 | met |
| area of the drawn core (reported) | no limit | 3719.2 | um2 | the bounding box of balpfm_core | 3719.2 | 3719.2 | measured (stretch) |
