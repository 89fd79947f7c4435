# The flow's gcd timed on ZAPEX's library and on the kit's

Regenerate: `make gcd` (corners/gcd.corners). The design: tests/fixtures/gcd (the flow's synthesis, 291 cells of 27 kinds, its SDC: clock 310 ps); OpenSTA (sta/design.tcl), no wires on either side. Per endpoint the data arrival of its worst setup path (latest) and hold path (earliest); error = ZAPEX/kit - 1. Gate `design.arrival`: median |error| <= 10.00 % (the specification's CI check, extracted netlists).

| scope | median | verdict | detail |
| --- | --- | --- | --- |
| gcd tt_0p70v_25c setup | 0.55 % | pass | 53 endpoints; worst -6.7 % at resp_msg[5] (295.2 against 316.4 ps); on the candidate library: OR5x1_ASAP7_75t_R left out of the written one (reports/gcd/paths.md) |
| gcd tt_0p70v_25c hold | 5.67 % | pass | 53 endpoints; worst +12.0 % at resp_msg[13] (122.0 against 108.9 ps); on the candidate library: OR5x1_ASAP7_75t_R left out of the written one (reports/gcd/paths.md) |

## tt_0p70v_25c

Timed on the candidate library: OR5x1_ASAP7_75t_R left out of the written one (reports/gcd/paths.md).

setup: 53 endpoints, median 0.55 %, signed median -0.51 %, worst -6.70 %, 0 beyond 10 %.

hold: 53 endpoints, median 5.67 %, signed median +5.67 %, worst +11.98 %, 2 beyond 10 %.

The worst setup path on ZAPEX's library:

```
Startpoint: dpath.a_reg.out[0]$_DFFE_PP_
            (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: resp_msg[15] (output port clocked by core_clock)
Path Group: core_clock
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
            0.000    0.000    0.000   clock core_clock (rise edge)
                     0.000    0.000   clock network delay (ideal)
            0.000    0.000    0.000 ^ dpath.a_reg.out[0]$_DFFE_PP_/CLK (DFFHQx4_ASAP7_75t_R)
   1.746   11.607   71.091   71.091 ^ dpath.a_reg.out[0]$_DFFE_PP_/Q (DFFHQx4_ASAP7_75t_R)
           11.607    0.000   71.091 ^ _287_/A (INVx1_ASAP7_75t_R)
   0.836    8.496    8.375   79.466 v _287_/Y (INVx1_ASAP7_75t_R)
            8.496    0.000   79.466 v _522_/B (HAxp5_ASAP7_75t_R)
   0.615   23.663   12.566   92.032 ^ _522_/CON (HAxp5_ASAP7_75t_R)
           23.663    0.000   92.032 ^ _274_/A (INVx1_ASAP7_75t_R)
   1.700   15.962   15.014  107.047 v _274_/Y (INVx1_ASAP7_75t_R)
           15.962    0.000  107.047 v _500_/A (FAx1_ASAP7_75t_R)
   0.615   33.798   21.175  128.221 ^ _500_/CON (FAx1_ASAP7_75t_R)
           33.798    0.000  128.221 ^ _290_/A (INVx1_ASAP7_75t_R)
   1.700   18.050   17.708  145.929 v _290_/Y (INVx1_ASAP7_75t_R)
           18.050    0.000  145.929 v _499_/A (FAx1_ASAP7_75t_R)
   0.615   33.880   21.693  167.622 ^ _499_/CON (FAx1_ASAP7_75t_R)
           33.880    0.000  167.622 ^ _275_/A (INVx1_ASAP7_75t_R)
   1.700   18.067   17.730  185.352 v _275_/Y (INVx1_ASAP7_75t_R)
           18.067    0.000  185.352 v _498_/A (FAx1_ASAP7_75t_R)
   0.615   33.880   21.697  207.048 ^ _498_/CON (FAx1_ASAP7_75t_R)
           33.880    0.000  207.048 ^ _336_/A (INVx1_ASAP7_75t_R)
   1.700   18.067   17.730  224.778 v _336_/Y (INVx1_ASAP7_75t_R)
           18.067    0.000  224.778 v _497_/A (FAx1_ASAP7_75t_R)
   0.615   33.880   21.697  246.475 ^ _497_/CON (FAx1_ASAP7_75t_R)
           33.880    0.000  246.475 ^ _321_/A (INVx1_ASAP7_75t_R)
   1.700   18.067   17.730  264.205 v _321_/Y (INVx1_ASAP7_75t_R)
           18.067    0.000  264.205 v _496_/A (FAx1_ASAP7_75t_R)
   1.581   49.731   29.697  293.902 ^ _496_/CON (FAx1_ASAP7_75t_R)
           49.731    0.000  293.902 ^ _297_/A (INVx1_ASAP7_75t_R)
   1.700   21.305   21.212  315.114 v _297_/Y (INVx1_ASAP7_75t_R)
           21.305    0.000  315.114 v _495_/A (FAx1_ASAP7_75t_R)
   0.833   37.608   24.300  339.414 ^ _495_/CON (FAx1_ASAP7_75t_R)
           37.608    0.000  339.414 ^ _520_/B (HAxp5_ASAP7_75t_R)
   0.563   25.046   19.741  359.155 v _520_/CON (HAxp5_ASAP7_75t_R)
           25.046    0.000  359.155 v _292_/C (AND3x1_ASAP7_75t_R)
   0.998   10.557   22.903  382.058 v _292_/Y (AND3x1_ASAP7_75t_R)
           10.557    0.000  382.058 v _293_/B (NOR2x1_ASAP7_75t_R)
   0.966   13.418   10.580  392.639 ^ _293_/Y (NOR2x1_ASAP7_75t_R)
           13.418    0.000  392.639 ^ _519_/A (HAxp5_ASAP7_75t_R)
   0.563   20.869   13.258  405.896 v _519_/CON (HAxp5_ASAP7_75t_R)
           20.869    0.000  405.896 v _304_/C (AND3x1_ASAP7_75t_R)
   1.545   14.109   23.822  429.718 v _304_/Y (AND3x1_ASAP7_75t_R)
           14.109    0.000  429.718 v _305_/D (OR4x1_ASAP7_75t_R)
   0.381   11.742   35.872  465.591 v _305_/Y (OR4x1_ASAP7_75t_R)
           11.742    0.000  465.591 v _306_/B (OA211x2_ASAP7_75t_R)
   0.615   12.602   35.149  500.740 v _306_/Y (OA211x2_ASAP7_75t_R)
           12.602    0.000  500.740 v _307_/A (INVx1_ASAP7_75t_R)
   0.833   10.757    9.534  510.273 ^ _307_/Y (INVx1_ASAP7_75t_R)
           10.757    0.000  510.273 ^ _517_/B (HAxp5_ASAP7_75t_R)
   0.971   25.537   15.131  525.405 v _517_/CON (HAxp5_ASAP7_75t_R)
           25.537    0.000  525.405 v _309_/B (NAND2x1_ASAP7_75t_R)
   0.577   19.192   13.291  538.696 ^ _309_/Y (NAND2x1_ASAP7_75t_R)
           19.192    0.000  538.696 ^ _310_/A2 (OA21x2_ASAP7_75t_R)
   0.823    9.785   23.175  561.871 ^ _310_/Y (OA21x2_ASAP7_75t_R)
            9.785    0.000  561.871 ^ _311_/B (XNOR2x2_ASAP7_75t_R)
   0.459    8.580   33.377  595.248 v _311_/Y (XNOR2x2_ASAP7_75t_R)
            8.580    0.000  595.248 v resp_msg[15] (out)
                            595.248   data arrival time

            0.000  310.000  310.000   clock core_clock (rise edge)
                     0.000  310.000   clock network delay (ideal)
                     0.000  310.000   clock reconvergence pessimism
                   -62.000  248.000   output external delay
                            248.000   data required time
---------------------------------------------------------------------------
                            248.000   data required time
                           -595.248   data arrival time
---------------------------------------------------------------------------
                           -347.248   slack (VIOLATED)
```

The same check on the kit's libraries:

```
Startpoint: dpath.a_reg.out[0]$_DFFE_PP_
            (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: resp_msg[15] (output port clocked by core_clock)
Path Group: core_clock
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
            0.000    0.000    0.000   clock core_clock (rise edge)
                     0.000    0.000   clock network delay (ideal)
            0.000    0.000    0.000 ^ dpath.a_reg.out[0]$_DFFE_PP_/CLK (DFFHQx4_ASAP7_75t_R)
   1.767   11.281   66.676   66.676 ^ dpath.a_reg.out[0]$_DFFE_PP_/Q (DFFHQx4_ASAP7_75t_R)
           11.281    0.000   66.676 ^ _287_/A (INVx1_ASAP7_75t_R)
   0.914    9.276    8.706   75.382 v _287_/Y (INVx1_ASAP7_75t_R)
            9.276    0.000   75.382 v _522_/B (HAxp5_ASAP7_75t_R)
   0.620   21.618   13.192   88.574 ^ _522_/CON (HAxp5_ASAP7_75t_R)
           21.618    0.000   88.574 ^ _274_/A (INVx1_ASAP7_75t_R)
   1.827   17.138   15.123  103.697 v _274_/Y (INVx1_ASAP7_75t_R)
           17.138    0.000  103.697 v _500_/A (FAx1_ASAP7_75t_R)
   0.620   33.204   22.316  126.013 ^ _500_/CON (FAx1_ASAP7_75t_R)
           33.204    0.000  126.013 ^ _290_/A (INVx1_ASAP7_75t_R)
   1.827   20.001   17.969  143.982 v _290_/Y (INVx1_ASAP7_75t_R)
           20.001    0.000  143.982 v _499_/A (FAx1_ASAP7_75t_R)
   0.620   33.474   23.145  167.127 ^ _499_/CON (FAx1_ASAP7_75t_R)
           33.474    0.000  167.127 ^ _275_/A (INVx1_ASAP7_75t_R)
   1.827   20.068   18.036  185.163 v _275_/Y (INVx1_ASAP7_75t_R)
           20.068    0.000  185.163 v _498_/A (FAx1_ASAP7_75t_R)
   0.620   33.485   23.162  208.325 ^ _498_/CON (FAx1_ASAP7_75t_R)
           33.485    0.000  208.325 ^ _336_/A (INVx1_ASAP7_75t_R)
   1.827   20.070   18.039  226.364 v _336_/Y (INVx1_ASAP7_75t_R)
           20.070    0.000  226.364 v _497_/A (FAx1_ASAP7_75t_R)
   0.620   33.485   23.163  249.527 ^ _497_/CON (FAx1_ASAP7_75t_R)
           33.485    0.000  249.527 ^ _321_/A (INVx1_ASAP7_75t_R)
   1.827   20.070   18.039  267.565 v _321_/Y (INVx1_ASAP7_75t_R)
           20.070    0.000  267.565 v _496_/A (FAx1_ASAP7_75t_R)
   1.601   48.371   30.981  298.546 ^ _496_/CON (FAx1_ASAP7_75t_R)
           48.371    0.000  298.546 ^ _297_/A (INVx1_ASAP7_75t_R)
   1.827   23.370   21.026  319.572 v _297_/Y (INVx1_ASAP7_75t_R)
           23.370    0.000  319.572 v _495_/A (FAx1_ASAP7_75t_R)
   0.849   37.406   25.853  345.425 ^ _495_/CON (FAx1_ASAP7_75t_R)
           37.406    0.000  345.425 ^ _520_/B (HAxp5_ASAP7_75t_R)
   0.539   26.150   19.275  364.701 v _520_/CON (HAxp5_ASAP7_75t_R)
           26.150    0.000  364.701 v _292_/C (AND3x1_ASAP7_75t_R)
   1.015   10.540   23.292  387.992 v _292_/Y (AND3x1_ASAP7_75t_R)
           10.540    0.000  387.992 v _293_/B (NOR2x1_ASAP7_75t_R)
   0.981   13.816   10.956  398.949 ^ _293_/Y (NOR2x1_ASAP7_75t_R)
           13.816    0.000  398.949 ^ _519_/A (HAxp5_ASAP7_75t_R)
   0.539   20.680   12.859  411.808 v _519_/CON (HAxp5_ASAP7_75t_R)
           20.680    0.000  411.808 v _304_/C (AND3x1_ASAP7_75t_R)
   1.582   14.047   23.853  435.661 v _304_/Y (AND3x1_ASAP7_75t_R)
           14.047    0.000  435.661 v _305_/D (OR4x1_ASAP7_75t_R)
   0.388   12.083   36.561  472.223 v _305_/Y (OR4x1_ASAP7_75t_R)
           12.083    0.000  472.223 v _306_/B (OA211x2_ASAP7_75t_R)
   0.620   12.775   35.222  507.445 v _306_/Y (OA211x2_ASAP7_75t_R)
           12.775    0.000  507.445 v _307_/A (INVx1_ASAP7_75t_R)
   0.849   11.549   10.064  517.508 ^ _307_/Y (INVx1_ASAP7_75t_R)
           11.549    0.000  517.508 ^ _517_/B (HAxp5_ASAP7_75t_R)
   0.990   24.676   15.279  532.787 v _517_/CON (HAxp5_ASAP7_75t_R)
           24.676    0.000  532.787 v _309_/B (NAND2x1_ASAP7_75t_R)
   0.584   21.086   13.641  546.428 ^ _309_/Y (NAND2x1_ASAP7_75t_R)
           21.086    0.000  546.428 ^ _310_/A2 (OA21x2_ASAP7_75t_R)
   0.940   10.218   24.086  570.514 ^ _310_/Y (OA21x2_ASAP7_75t_R)
           10.218    0.000  570.514 ^ _311_/B (XNOR2x2_ASAP7_75t_R)
   0.472    8.755   33.236  603.750 v _311_/Y (XNOR2x2_ASAP7_75t_R)
            8.755    0.000  603.750 v resp_msg[15] (out)
                            603.750   data arrival time

            0.000  310.000  310.000   clock core_clock (rise edge)
                     0.000  310.000   clock network delay (ideal)
                     0.000  310.000   clock reconvergence pessimism
                   -62.000  248.000   output external delay
                            248.000   data required time
---------------------------------------------------------------------------
                            248.000   data required time
                           -603.750   data arrival time
---------------------------------------------------------------------------
                           -355.750   slack (VIOLATED)
```

