Copied by make record from build/signoff/balpfm_channel/spec/table.md after make test.

commit 098d07a2848ca56c63d132acc5c76f9f231aae70

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole-channel conversion error at 100 nA, trim code 16, inside the trim range (extracted channel) | at least -16, at most 16 | -10.3 | % | ss_cold | -10.3 | 3.1632 | met |
| area of the drawn channel (reported) | no limit | 16434 | um2 | the bounding box of balpfm | 16434 | 16434 | measured (stretch) |
