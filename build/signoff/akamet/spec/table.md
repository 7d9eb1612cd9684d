| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| injection step, average over all 1023 steps | at least 30, at most 60 |  | uV |  |  |  | not measured |
| largest injection step | at most 90 |  | uV |  |  |  | not measured |
| smallest injection step (monotonic when not negative) | at least 0 |  | uV |  |  |  | not measured |
| injection span, code 0 to code 1023 | at least 28 |  | mV |  |  |  | not measured |
| latch offset before trim, sigma of fixed-seed mismatch samples | at most 4 |  | mV |  |  |  | not measured |
| t_d at 120 uV imbalance less t_d at 16 mV | at least 250 |  | ps |  |  |  | not measured |
| differential thermal noise at the equalized latch, rms (estimate from .noise) | at least 300 |  | uV |  |  |  | not measured |
| TDC fine step | at least 30, at most 70 |  | ps |  |  |  | not measured |
| TDC range, start to overflow | at least 10 |  | ns |  |  |  | not measured |
| reference current 20 us after a 10 us supply ramp from zero | at least 200 |  | nA |  |  |  | not measured |
| code sweep at typical: output turns once from all zeros to all ones, t_d peaks within this many codes of the turn | at most 1 |  | codes |  |  |  | not measured |
| code sweep: output turns once from all zeros to all ones, t_d peaks within this many codes of the turn | at most 1 |  | codes |  |  |  | not measured |
| supply power at a 1 MHz event clock, analog blocks on transistors | at most 15 |  | uW |  |  |  | not measured |
| worst start code: residual imbalance averaged over sets 100 to 200 (model) | at most 40 |  | uV |  |  |  | not measured |
| bias \|ones/N - 1/2\| of 10^6 graded bits at 40% efficiency (model) | at most 2 |  | % |  |  |  | not measured |
| largest t_d difference, model against transistors, across the span | at most 50 |  | ps |  |  |  | not measured |
| runs test P-value, 10^6 graded bits at 40% efficiency (model) | at least 0.01 |  |  |  |  |  | not measured (stretch) |
| cumulative sums test, smaller P-value of both directions (model) | at least 0.01 |  |  |  |  |  | not measured (stretch) |
| min-entropy per graded bit at 40% efficiency (model) | at least 0.97 |  | bit |  |  |  | not measured (stretch) |
| failed checks in the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner, routed | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner, routed | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner, routed | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner, routed | at least 0 |  | ns |  |  |  | not measured |
| routing DRC and antenna violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
