# Time step of the table decks against a fine one

Regenerate: `make steps` (every combinational cell of corners/default.corners, full grid, every arc, both edges).

Rule (zapex.cells.characterise): maximum step = max(expected output edge, ramp x 0.1) / 80, chgtol 1e-18 C. Reference: the same decks at 320 steps per edge. Budget (gates step.*): delay and transition 0.5 %, energy 1 % of the arc's peak supply charge, pin charge 0.5 %. CPU per point is ngspice's user + system time over the points that ran (0 where the cache held them).

| figure | bound | measured | median | verdict | worst at |
| --- | --- | --- | --- | --- | --- |
| `step.delay tt_0p70v_25c every default cell` | <= 0.50 % | 0.23 % | 0.01 % | pass | NOR3xp33_ASAP7_75t_SL B_A0C0 cell_fall slew 320 ps, load 0.18 fF |
| `step.transition tt_0p70v_25c every default cell` | <= 0.50 % | 0.31 % | 0.02 % | pass | XOR2xp5_ASAP7_75t_L A_B0 fall_transition slew 320 ps, load 0.72 fF |
| `step.energy tt_0p70v_25c every default cell` | <= 1.00 % | 0.32 % | 0.00 % | pass | AOI22xp5_ASAP7_75t_R A2_A11B10B20 supply charge (input rise) slew 320 ps, load 23.04 fF |
| `step.charge tt_0p70v_25c every default cell` | <= 0.50 % | 0.07 % | 0.00 % | pass | NOR3xp33_ASAP7_75t_SL B_A0C0 pin charge (input fall) slew 5 ps, load 0.72 fF |
| `step.delay tt_0p30v_25c every default cell` | <= 0.50 % | 0.18 % | 0.01 % | pass | INVx1_ASAP7_75t_R A_default cell_fall slew 4520 ps, load 46.08 fF |
| `step.transition tt_0p30v_25c every default cell` | <= 0.50 % | 0.38 % | 0.06 % | pass | NOR3xp33_ASAP7_75t_SL A_B0C0 fall_transition slew 35.5 ps, load 0.36 fF |
| `step.energy tt_0p30v_25c every default cell` | <= 1.00 % | 0.17 % | 0.00 % | pass | XOR2xp5_ASAP7_75t_L B_A1 supply charge (input rise) slew 2500 ps, load 23.04 fF |
| `step.charge tt_0p30v_25c every default cell` | <= 0.50 % | 0.12 % | 0.01 % | pass | AOI22xp5_ASAP7_75t_R A1_A21B10B21 pin charge (input rise) slew 9400 ps, load 23.04 fF |

![step errors](steps.png)

| corner | cell | points | delay % | transition % | energy % | pin charge % | CPU s/point | CPU s/point (fine) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | INVx1_ASAP7_75t_R | 70 | 0.046 | 0.205 | 0.166 | 0.055 | 0.000 | 0.086 |
| tt_0p70v_25c | NAND2xp33_ASAP7_75t_L | 126 | 0.158 | 0.122 | 0.121 | 0.058 | 0.000 | 0.114 |
| tt_0p70v_25c | NOR3xp33_ASAP7_75t_SL | 189 | 0.228 | 0.204 | 0.104 | 0.075 | 0.000 | 0.160 |
| tt_0p70v_25c | AOI22xp5_ASAP7_75t_R | 756 | 0.058 | 0.102 | 0.322 | 0.055 | 0.000 | 0.228 |
| tt_0p70v_25c | OAI211xp5_ASAP7_75t_SL | 504 | 0.218 | 0.068 | 0.098 | 0.056 | 0.000 | 0.286 |
| tt_0p70v_25c | XOR2xp5_ASAP7_75t_L | 252 | 0.064 | 0.308 | 0.109 | 0.042 | 0.000 | 0.367 |
| tt_0p70v_25c | BUFx4_ASAP7_75t_R | 84 | 0.024 | 0.196 | 0.027 | 0.036 | 0.000 | 0.199 |
| tt_0p30v_25c | INVx1_ASAP7_75t_R | 120 | 0.175 | 0.311 | 0.084 | 0.108 | 0.000 | 0.067 |
| tt_0p30v_25c | NAND2xp33_ASAP7_75t_L | 198 | 0.171 | 0.378 | 0.115 | 0.074 | 0.000 | 0.092 |
| tt_0p30v_25c | NOR3xp33_ASAP7_75t_SL | 270 | 0.115 | 0.382 | 0.156 | 0.074 | 0.000 | 0.125 |
| tt_0p30v_25c | AOI22xp5_ASAP7_75t_R | 1296 | 0.175 | 0.247 | 0.133 | 0.118 | 0.000 | 0.116 |
| tt_0p30v_25c | OAI211xp5_ASAP7_75t_SL | 720 | 0.066 | 0.210 | 0.129 | 0.076 | 0.000 | 0.173 |
| tt_0p30v_25c | XOR2xp5_ASAP7_75t_L | 360 | 0.096 | 0.369 | 0.171 | 0.086 | 0.017 | 0.203 |
| tt_0p30v_25c | BUFx4_ASAP7_75t_R | 144 | 0.037 | 0.124 | 0.049 | 0.090 | 0.000 | 0.113 |
