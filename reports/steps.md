# Time step of the table decks against a fine one

Regenerate: `make steps` (every combinational cell of corners/default.corners, full grid, every arc, both edges; the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it)).

Rule (zapex.cells.characterise): maximum step = max(expected output edge, ramp x 0.1) / 80, chgtol 1e-18 C. Reference: the same decks at 320 steps per edge. Budget (gates step.*): delay and transition 0.5 %, energy 1 % of the arc's peak supply charge, pin charge 0.5 %. CPU per point is ngspice's user + system time over the points that ran (0 where the cache held them).

| figure | bound | measured | median | verdict | worst at |
| --- | --- | --- | --- | --- | --- |
| `step.delay tt_0p70v_25c every default cell` | <= 0.50 % | 0.21 % | 0.01 % | pass | NOR3xp33_ASAP7_75t_SL A_B0C0 cell_fall slew 320 ps, load 0.273 fF |
| `step.transition tt_0p70v_25c every default cell` | <= 0.50 % | 0.26 % | 0.02 % | pass | XOR2xp5_ASAP7_75t_L A_B0 fall_transition slew 320 ps, load 0.36 fF |
| `step.energy tt_0p70v_25c every default cell` | <= 1.00 % | 0.37 % | 0.00 % | pass | AOI22xp5_ASAP7_75t_R A2_A11B10B20 supply charge (input rise) slew 320 ps, load 23.04 fF |
| `step.charge tt_0p70v_25c every default cell` | <= 0.50 % | 0.05 % | 0.00 % | pass | BUFx4_ASAP7_75t_R A_default pin charge (input fall) slew 320 ps, load 184.3 fF |
| `step.delay tt_0p30v_25c every default cell` | <= 0.50 % | 0.17 % | 0.01 % | pass | AOI22xp5_ASAP7_75t_R A2_A11B10B20 cell_fall slew 4780 ps, load 23.04 fF |
| `step.transition tt_0p30v_25c every default cell` | <= 0.50 % | 0.40 % | 0.05 % | pass | NOR3xp33_ASAP7_75t_SL A_B0C0 fall_transition slew 941 ps, load 23.04 fF |
| `step.energy tt_0p30v_25c every default cell` | <= 1.00 % | 0.18 % | 0.00 % | pass | NOR3xp33_ASAP7_75t_SL B_A0C0 supply charge (input rise) slew 1810 ps, load 23.04 fF |
| `step.charge tt_0p30v_25c every default cell` | <= 0.50 % | 0.08 % | 0.00 % | pass | XOR2xp5_ASAP7_75t_L B_A0 pin charge (input fall) slew 159 ps, load 1.44 fF |

![step errors](steps.png)

| corner | cell | points | delay % | transition % | energy % | pin charge % | CPU s/point | CPU s/point (fine) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 56 | 0.028 | 0.106 | 0.256 | 0.020 | 0.000 | 0.000 |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 112 | 0.061 | 0.101 | 0.151 | 0.038 | 0.000 | 0.000 |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 168 | 0.214 | 0.145 | 0.113 | 0.043 | 0.000 | 0.683 |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 672 | 0.055 | 0.075 | 0.373 | 0.039 | 0.000 | 0.829 |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 448 | 0.070 | 0.061 | 0.101 | 0.031 | 0.000 | 0.861 |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 224 | 0.050 | 0.260 | 0.121 | 0.029 | 0.000 | 1.232 |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 70 | 0.030 | 0.114 | 0.035 | 0.048 | 0.000 | 1.598 |
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 108 | 0.147 | 0.196 | 0.095 | 0.047 | 0.000 | 0.000 |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 176 | 0.153 | 0.238 | 0.146 | 0.072 | 0.000 | 0.000 |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 240 | 0.121 | 0.402 | 0.182 | 0.068 | 0.000 | 0.658 |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 1152 | 0.175 | 0.195 | 0.158 | 0.077 | 0.000 | 0.658 |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 640 | 0.061 | 0.156 | 0.148 | 0.060 | 0.000 | 0.772 |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 320 | 0.087 | 0.352 | 0.126 | 0.083 | 0.000 | 0.991 |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 132 | 0.035 | 0.127 | 0.099 | 0.076 | 0.000 | 1.346 |
