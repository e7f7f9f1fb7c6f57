| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dead zone of the PFD difference-pulse filter, above half a ring period plus handover overshoot | at least 150 | 330.4 | ps | ss temp=-40.0 wire=1 | 330.4 | 439.6 | met on the schematic |
| dead zone of the PFD difference-pulse filter, below a quarter reference period at 300 MHz | at most 833 | 439.6 | ps | ss temp=-40.0 wire=2 | 330.4 | 439.6 | met on the schematic |
| a difference pulse 100 ps over the dead zone sets wide, one 100 ps under does not, and a toggle of wide_clr clears it | at least 1 | 1 |  | ss temp=-40.0 wire=1 | 1 | 1 | met on the schematic |
