# Independent re-simulation of lib/ (keddun.resim, issue 21)

`python -m keddun.resim --lib-dir lib --corners typ,slow,fast --jobs 4` on the committed Liberty (the latch setup, hold and mpw rows from a run on the final mpw tables, 1084 CPU-s; the rest from the run before them, whose other tables are the same): 2820 entries, 0 failing, 1891 CPU-s. Grid points: typ [2][1], slow [1][2], fast [2][2].

| kind | corner | entries | failing | table / re-simulated (min - max) |
|---|---|---|---|---|
| GATE fall_power | fast | 10 | 0 | 0.999 - 1.003 |
| GATE fall_power | slow | 10 | 0 | 0.993 - 0.999 |
| GATE fall_power | typ | 10 | 0 | 0.996 - 1.000 |
| GATE rise_power | fast | 10 | 0 | 0.912 - 1.007 |
| GATE rise_power | slow | 10 | 0 | 0.909 - 1.004 |
| GATE rise_power | typ | 10 | 0 | 0.907 - 1.010 |
| capacitance | fast | 40 | 0 | 1.000 - 1.003 |
| capacitance | slow | 40 | 0 | 1.000 - 1.002 |
| capacitance | typ | 40 | 0 | 0.992 - 1.000 |
| cell_fall | fast | 125 | 0 | 0.985 - 1.002 |
| cell_fall | slow | 125 | 0 | 0.975 - 1.002 |
| cell_fall | typ | 125 | 0 | 0.976 - 1.001 |
| cell_rise | fast | 125 | 0 | 0.991 - 1.002 |
| cell_rise | slow | 125 | 0 | 0.986 - 1.001 |
| cell_rise | typ | 125 | 0 | 0.989 - 1.001 |
| fall_capacitance | fast | 40 | 0 | 1.000 - 1.003 |
| fall_capacitance | slow | 40 | 0 | 0.985 - 1.002 |
| fall_capacitance | typ | 40 | 0 | 0.994 - 1.002 |
| fall_power | fast | 125 | 0 | 0.972 - 1.026 |
| fall_power | slow | 125 | 0 | 0.932 - 1.011 |
| fall_power | typ | 125 | 0 | 0.956 - 1.008 |
| fall_transition | fast | 125 | 0 | 0.989 - 1.019 |
| fall_transition | slow | 125 | 0 | 0.994 - 1.012 |
| fall_transition | typ | 125 | 0 | 0.999 - 1.014 |
| hold | fast | 20 | 0 | pass/fail |
| hold | slow | 20 | 0 | pass/fail |
| hold | typ | 20 | 0 | pass/fail |
| min_pulse_width | fast | 10 | 0 | pass/fail |
| min_pulse_width | slow | 10 | 0 | pass/fail |
| min_pulse_width | typ | 10 | 0 | pass/fail |
| rise_capacitance | fast | 40 | 0 | 0.998 - 1.005 |
| rise_capacitance | slow | 40 | 0 | 1.000 - 1.003 |
| rise_capacitance | typ | 40 | 0 | 0.990 - 1.000 |
| rise_power | fast | 125 | 0 | 0.900 - 1.001 |
| rise_power | slow | 125 | 0 | 0.736 - 1.014 |
| rise_power | typ | 125 | 0 | 0.933 - 0.999 |
| rise_transition | fast | 125 | 0 | 0.996 - 1.015 |
| rise_transition | slow | 125 | 0 | 0.998 - 1.010 |
| rise_transition | typ | 125 | 0 | 0.998 - 1.015 |
| setup | fast | 20 | 0 | pass/fail |
| setup | slow | 20 | 0 | pass/fail |
| setup | typ | 20 | 0 | pass/fail |
