# Time step of the table decks against a fine one

Regenerate: `make steps` (every combinational cell of corners/default.corners, full grid, every arc, both edges; the kit's extracted netlists (Calibre xACT 3D, RC corner typical_27: every parasitic R and C, resistors below 0.001 ohm raised to it)).

Rule (zapex.cells.characterise): maximum step = max(expected output edge, ramp x 0.1) / 80, chgtol 1e-18 C. Reference: the same decks at 320 steps per edge. Budget (gates step.*): delay and transition 0.5 %, energy 1 % of the arc's peak supply charge, pin charge 0.5 %. CPU per point is ngspice's user + system time over the points that ran (0 where the cache held them).

| figure | bound | measured | median | verdict | worst at |
| --- | --- | --- | --- | --- | --- |
| `step.delay tt_0p70v_25c every default cell` | <= 0.50 % | 0.21 % | 0.01 % | pass | NOR3xp33_ASAP7_75t_SL A_B0C0 cell_fall slew 320 ps, load 0.273 fF |
| `step.transition tt_0p70v_25c every default cell` | <= 0.50 % | 0.26 % | 0.02 % | pass | XOR2xp5_ASAP7_75t_L A_B0 fall_transition slew 320 ps, load 0.36 fF |
| `step.energy tt_0p70v_25c every default cell` | <= 1.00 % | 0.36 % | 0.00 % | pass | AOI22xp5_ASAP7_75t_R A2_A11B10B20 supply charge (input rise) slew 320 ps, load 23.04 fF |
| `step.charge tt_0p70v_25c every default cell` | <= 0.50 % | 0.04 % | 0.00 % | pass | NAND2xp33_ASAP7_75t_L B_A1 pin charge (input fall) slew 80 ps, load 23.04 fF |
| `step.delay tt_0p30v_25c every default cell` | <= 0.50 % | 0.17 % | 0.01 % | pass | AOI22xp5_ASAP7_75t_R A2_A11B10B20 cell_fall slew 4780 ps, load 23.04 fF |
| `step.transition tt_0p30v_25c every default cell` | <= 0.50 % | 0.40 % | 0.05 % | pass | NOR3xp33_ASAP7_75t_SL A_B0C0 fall_transition slew 941 ps, load 23.04 fF |
| `step.energy tt_0p30v_25c every default cell` | <= 1.00 % | 0.18 % | 0.00 % | pass | NOR3xp33_ASAP7_75t_SL B_A0C0 supply charge (input rise) slew 1810 ps, load 23.04 fF |
| `step.charge tt_0p30v_25c every default cell` | <= 0.50 % | 0.08 % | 0.00 % | pass | XOR2xp5_ASAP7_75t_L B_A0 pin charge (input fall) slew 159 ps, load 1.44 fF |

![step errors](steps.png)

| corner | cell | points | delay % | transition % | energy % | pin charge % | CPU s/point | CPU s/point (fine) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 56 | 0.028 | 0.106 | 0.259 | 0.015 | 0.069 | 0.178 |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 112 | 0.062 | 0.089 | 0.140 | 0.041 | 0.084 | 0.248 |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 168 | 0.214 | 0.141 | 0.112 | 0.039 | 0.120 | 0.376 |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 672 | 0.057 | 0.076 | 0.360 | 0.039 | 0.156 | 0.545 |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 448 | 0.074 | 0.061 | 0.102 | 0.038 | 0.188 | 0.611 |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 224 | 0.050 | 0.260 | 0.110 | 0.027 | 0.250 | 0.729 |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 70 | 0.030 | 0.114 | 0.036 | 0.036 | 0.289 | 0.879 |
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 108 | 0.147 | 0.190 | 0.087 | 0.054 | 0.056 | 0.145 |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 176 | 0.153 | 0.217 | 0.133 | 0.065 | 0.078 | 0.223 |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 240 | 0.121 | 0.403 | 0.182 | 0.069 | 0.116 | 0.327 |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 1152 | 0.174 | 0.204 | 0.155 | 0.079 | 0.138 | 0.423 |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 640 | 0.061 | 0.166 | 0.149 | 0.065 | 0.195 | 0.602 |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 320 | 0.084 | 0.369 | 0.130 | 0.082 | 0.249 | 0.650 |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 132 | 0.035 | 0.127 | 0.098 | 0.065 | 0.242 | 0.732 |
