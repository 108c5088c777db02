# dffr_x2

HRLD master-slave D flip-flop, positive edge, active-low async reset (Q=0).


| size | area | transistors |
|---|---|---|
| 95.52 x 5.04 um | 481.42 um2 | 126 |

Layout: [`build/cells/dffr_x2/dffr_x2.png`](../build/cells/dffr_x2/dffr_x2.png) (`make` draws it; not committed)

## Pins

| pin | direction | capacitance (typ) |
|---|---|---|
| D |  |  |
| CLK |  |  |
| RESET_B |  |  |
| Q |  |  |
| VDD | power |  |
| VSS | ground |  |

## Radiation

Switch level (`keddun logic`): SNU tolerant yes, SNU recoverable yes, DNU tolerant yes, DNU recoverable yes

No stated DNU ceiling: `keddun inject dffr_x2 --pairs all --corner typ,slow --record` has not been run on its extracted netlist; every radiation figure n/a.

