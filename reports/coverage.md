# Coverage: every kit cell against the shipped ASAP7 tables (tt_0p70v_25c)

Regenerate: `make coverage` (`make coverage J=4`; the corner list is `corners/coverage.corners`). Per cell: `out/reports/coverage.csv`; power entries `out/reports/coverage_power.csv`; shipped groups with no counterpart `out/reports/coverage_missing.csv`.

This run: 627 cells, 501 ok, 0 failed, 126 skipped; 47646 decks, wall 70 min with -j 4 (cells taken from the cache count ~0 s).

Index points compared: (slew, load) indices (0,0), (3,3), (6,6) of each cell's shipped 7x7 grid (`ZAPEX_COVERAGE_POINTS=diag`), only (3,3) for cells with more than 100 state arcs (the 33x AO/OA cells: 85 % of the library's decks); every state arc of every output; max step = edge time / 80 (`ZAPEX_COVERAGE_STEPS`; `make lib` uses 320, see 'Step' below). Timing error = ZAPEX / shipped - 1 per entry; a shipped `when` that ORs several states is compared state by state; default arcs are the entry-wise worst state (timing) and the mean (power), as written by the Liberty writer. A shipped `when` that leaves a side pin out (don't care) is compared with every ZAPEX state it covers.

## Median timing error per cell, by family and flavour

| family | flavour | cells ok | failed | median of cell medians % | worst cell median % | worst entry % | cells by median abs % (0-2/2-5/5-10/10-15/15-25/25-50/>50) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| SIMPLE | R | 54 | 0 | 10.1 | 19.6 | 71.3 | 0 / 6 / 19 / 24 / 5 / 0 / 0 |
| SIMPLE | L | 54 | 0 | 10.6 | 20.4 | 72.1 | 0 / 2 / 20 / 25 / 7 / 0 / 0 |
| SIMPLE | SL | 54 | 0 | 11.2 | 20.3 | 71.3 | 0 / 2 / 17 / 27 / 8 / 0 / 0 |
| INVBUF | R | 37 | 0 | 14.1 | 34.4 | 49.5 | 0 / 2 / 8 / 11 / 13 / 3 / 0 |
| INVBUF | L | 37 | 0 | 15.6 | 36.6 | 47.6 | 0 / 1 / 7 / 9 / 16 / 4 / 0 |
| INVBUF | SL | 37 | 0 | 15.6 | 38.6 | 48.8 | 0 / 0 / 8 / 9 / 17 / 3 / 0 |
| AO | R | 42 | 0 | 8.8 | 15.1 | 53.9 | 0 / 2 / 24 / 15 / 1 / 0 / 0 |
| AO | L | 42 | 0 | 9.2 | 15.5 | 55.3 | 0 / 0 / 25 / 16 / 1 / 0 / 0 |
| AO | SL | 42 | 0 | 9.7 | 15.0 | 56.9 | 0 / 0 / 26 / 16 / 0 / 0 / 0 |
| OA | R | 34 | 0 | 8.9 | 12.6 | 65.6 | 0 / 0 / 21 / 13 / 0 / 0 / 0 |
| OA | L | 34 | 0 | 9.7 | 13.5 | 66.1 | 0 / 0 / 20 / 14 / 0 / 0 / 0 |
| OA | SL | 34 | 0 | 9.6 | 14.5 | 66.6 | 0 / 0 / 21 / 13 / 0 / 0 / 0 |

![median timing error per cell](coverage.png)

## Per table kind (all compared entries)

| table | entries | median abs % | p90 abs % | median signed % |
| --- | --- | --- | --- | --- |
| cell_rise | 31788 | 14.8 | 29.6 | -14.8 |
| cell_fall | 31788 | 16.9 | 29.2 | -16.8 |
| rise_transition | 31788 | 7.3 | 26.6 | -7.3 |
| fall_transition | 31788 | 8.5 | 28.1 | -8.5 |

Largest cell medians:

| cell | arcs | median abs % | worst % | median signed % |
| --- | --- | --- | --- | --- |
| BUFx24_ASAP7_75t_SL | 1 | 38.6 | 48.8 | -38.6 |
| BUFx24_ASAP7_75t_L | 1 | 36.6 | 45.2 | -36.6 |
| BUFx24_ASAP7_75t_R | 1 | 34.4 | 42.2 | -34.4 |
| BUFx16f_ASAP7_75t_SL | 1 | 29.0 | 40.2 | -29.0 |
| CKINVDCx20_ASAP7_75t_SL | 1 | 28.8 | 43.0 | -28.8 |
| CKINVDCx20_ASAP7_75t_L | 1 | 28.6 | 40.2 | -28.6 |
| CKINVDCx20_ASAP7_75t_R | 1 | 27.1 | 37.9 | -27.1 |
| HB4xp67_ASAP7_75t_R | 1 | 26.4 | 49.5 | -26.4 |
| BUFx16f_ASAP7_75t_L | 1 | 25.9 | 37.3 | -25.9 |
| HB4xp67_ASAP7_75t_L | 1 | 25.0 | 47.6 | -25.0 |

## Cells that failed

None.

Compared, with a part that failed (timing and internal power compared; the failed part not):

- NOR5xp2_ASAP7_75t_R: leakage failed: non-convergence: timestep too small (deck /work/main/out/failed/1136cba9b362d710/deck.sp)
- OA332x1_ASAP7_75t_R: leakage failed: non-convergence: timestep too small (deck /work/main/out/failed/cd568d8e9dcdf8da/deck.sp)
- OA332x2_ASAP7_75t_R: leakage failed: non-convergence: timestep too small (deck /work/main/out/failed/d7791080239b34d3/deck.sp)
- OA333x2_ASAP7_75t_R: leakage failed: non-convergence: timestep too small (deck /work/main/out/failed/ca770cc326c969e2/deck.sp)
- OAI333xp33_ASAP7_75t_R: leakage failed: non-convergence: timestep too small (deck /work/main/out/failed/2ecb27272d530829/deck.sp)
- NOR5xp2_ASAP7_75t_L: leakage failed: non-convergence: timestep too small (deck /work/main/out/failed/8e8cdc97bece2240/deck.sp)

## Cells skipped (not combinational logic)

| reason | cells |
| --- | --- |
| no signal pins (decap cell): only leakage, no timing arcs | 18: DECAPx1 DECAPx10 DECAPx2 DECAPx2b DECAPx4 DECAPx6 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DFFASRHQNx1_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'RESETn', 'SETn'), outputs ('QN',))) | 1: DFFASRHQNx1 |
| edge-triggered flip-flop: the flip-flop procedure (zapex.cells.sequential) | 24: DFFHQNx1 DFFHQNx2 DFFHQNx3 DFFHQx4 DFFLQNx1 DFFLQNx2 DFFLQNx3 DFFLQx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx1_ASAP7_75t_R: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx2_ASAP7_75t_R: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx3_ASAP7_75t_R: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx1_ASAP7_75t_R: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx2_ASAP7_75t_R: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx3_ASAP7_75t_R: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx1_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx2_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx2p67DC_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx2p67DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx3_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx4DC_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx4DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx4_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx5_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx5 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx5p33DC_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx5p33DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx6p67DC_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx6p67DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx8DC_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx8DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx1_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx2_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx3_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx4_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx1_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx2_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx3_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx4_ASAP7_75t_R: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx4 |
| constant output H (tie cell): no input, no timing arc | 3: TIEHIx1 |
| constant output L (tie cell): no input, no timing arc | 3: TIELOx1 |
| no transistors (tap or filler cell): nothing to characterise | 3: TAPCELL |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DFFASRHQNx1_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'RESETn', 'SETn'), outputs ('QN',))) | 1: DFFASRHQNx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx1_ASAP7_75t_L: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx2_ASAP7_75t_L: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx3_ASAP7_75t_L: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx1_ASAP7_75t_L: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx2_ASAP7_75t_L: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx3_ASAP7_75t_L: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx1_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx2_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx2p67DC_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx2p67DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx3_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx4DC_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx4DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx4_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx5_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx5 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx5p33DC_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx5p33DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx6p67DC_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx6p67DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx8DC_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx8DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx1_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx2_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx3_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx4_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx1_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx2_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx3_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx4_ASAP7_75t_L: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DFFASRHQNx1_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'RESETn', 'SETn'), outputs ('QN',))) | 1: DFFASRHQNx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx1_ASAP7_75t_SL: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx2_ASAP7_75t_SL: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DHLx3_ASAP7_75t_SL: behaves as 0 edge-triggered flops, expected exactly one) | 1: DHLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx1_ASAP7_75t_SL: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx2_ASAP7_75t_SL: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (DLLx3_ASAP7_75t_SL: behaves as 0 edge-triggered flops, expected exactly one) | 1: DLLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx1_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx2_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx2p67DC_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx2p67DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx3_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx4DC_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx4DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx4_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx5_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx5 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx5p33DC_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx5p33DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx6p67DC_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx6p67DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (ICGx8DC_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'ENA', 'SE'), outputs ('GCLK',))) | 1: ICGx8DC |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx1_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx2_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx3_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFHx4_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFHx4 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx1_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx1 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx2_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx2 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx3_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx3 |
| feedback loop between stages that is not a plain flip-flop (latch, scan or set/reset flop, clock gate): no procedure yet (SDFLx4_ASAP7_75t_SL: not a one-data-input flop (inputs ('CLK', 'D', 'SE', 'SI'), outputs ('QN',))) | 1: SDFLx4 |

## Shipped groups with no counterpart

- timing arcs: **30**: FAx1_ASAP7_75t_R SN<-CON (A * B * !CI); FAx1_ASAP7_75t_R SN<-CON (A * !B * CI); FAx1_ASAP7_75t_R SN<-CON (A * !B * !CI); FAx1_ASAP7_75t_R SN<-CON (!A * B * CI); FAx1_ASAP7_75t_R SN<-CON (!A * B * !CI); FAx1_ASAP7_75t_R SN<-CON (!A * !B * CI); FAx1_ASAP7_75t_R SN<-CON ; HAxp5_ASAP7_75t_R SN<-CON (A * !B); HAxp5_ASAP7_75t_R SN<-CON (!A * B); HAxp5_ASAP7_75t_R SN<-CON ; FAx1_ASAP7_75t_L SN<-CON (A * B * !CI); FAx1_ASAP7_75t_L SN<-CON (A * !B * CI); FAx1_ASAP7_75t_L SN<-CON (A * !B * !CI); FAx1_ASAP7_75t_L SN<-CON (!A * B * CI); FAx1_ASAP7_75t_L SN<-CON (!A * B * !CI); FAx1_ASAP7_75t_L SN<-CON (!A * !B * CI); FAx1_ASAP7_75t_L SN<-CON ; HAxp5_ASAP7_75t_L SN<-CON (A * !B); HAxp5_ASAP7_75t_L SN<-CON (!A * B); HAxp5_ASAP7_75t_L SN<-CON 
- input-pin internal_power: 20763 groups (power the input pin draws when the output does not switch; ZAPEX books the input pin's charge as its capacitance, see Power)

## Power against the shipped tables

Internal energy per output edge = VDD x (charge from VDD in the edge's window - rest current x time) - C_load x VDD^2 on a rising output (the load's charge: switching power); short-circuit current, internal nodes, the output's own diffusion and gate coupling of the input edge stay in it; the input pin's own charge is the driver's and is booked as pin capacitance. Compared with the shipped VDD groups (Liberate also writes VSS groups). Error of internal power: (ZAPEX - shipped) / peak |shipped| of that table (entries pass through zero, a plain ratio is meaningless there).

| table | entries | median abs % | p90 abs % | median signed % |
| --- | --- | --- | --- | --- |
| rise_power (of peak) | 29196 | 9.3 | 33.5 | +7.3 |
| fall_power (of peak) | 29196 | 10.8 | 58.4 | +4.1 |
| leakage_power (ratio - 1) | 22022 | 30.6 | 42.8 | -30.6 |
| cell_leakage_power (ratio - 1) | 495 | 31.3 | 35.2 | -31.3 |

Per flavour:

| flavour | rise_power median abs % of peak | fall_power | cell_leakage_power median signed % |
| --- | --- | --- | --- |
| R | 14.2 | 23.9 | -27.8 |
| L | 7.4 | 10.0 | -32.8 |
| SL | 5.0 | 5.7 | -32.2 |

Retried points: 142 table points failed with a known numerical cause and passed on a re-run (zapex.cells.characterise.run_points: 'timestep too small' -> max step / 2; output edge beyond the window -> window x 4; each retry also helps the initial operating point: more iterations, `.nodeset` of the stage nodes, vntol 1e-5 V). Probes likewise (run_probes).

## Measured causes

- Timing: 96 % of all compared entries are faster than shipped (ZAPEX / shipped < 1). The kit's CDL netlists carry no extracted parasitics and the inputs are linear ramps, where Liberate used extracted netlists and its normalized driver waveform (reports/liberty_vs_shipped.md); two-stage cells (AND/OR, AO/OA, BUF, XOR, HA/FA) miss the internal node's wiring capacitance twice along their path and sit highest.
- Leakage: ZAPEX / shipped per `when` state: median 0.69, 10-90 % 0.57-0.80 over 22022 states. Not a solver artefact: the table decks' rest current before the first edge (a transient, another deck) agrees with the .op of the same input state within median 0.03 %, 99th percentile 1.5 %, max 98 % (17056 states; 36 differ by more than 5 %, not investigated). The difference is in the device model as ngspice runs it (the OSDI BSIM-CMG ignores the card's `version`, `coremod`, `capmod`, `nseg`: see any ngspice log) or in the shipped characterisation's model; which one was not isolated.
- Internal power, median signed (ZAPEX - shipped) / peak by index point: rise_power at (0, 0): +3.1 %; rise_power at (3, 3): +5.9 %; rise_power at (6, 6): +29.9 %; fall_power at (0, 0): -3.7 %; fall_power at (3, 3): +4.0 %; fall_power at (6, 6): +21.4 %. The excess grows with the input slew. Inferred, not isolated: short-circuit energy under a linear ramp differs from Liberate's driver waveform of the same 10-90 % time; the missing parasitics would make ZAPEX lower, not higher.

## Step: 80 against 320 steps per edge (make lib)

Every compared index point of every state arc of these cells, run at both settings:

| cell | state arcs | max timing change % | max power change % of table peak |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 1 | 0.19 | 6.14 |
| NAND2xp33_ASAP7_75t_L | 2 | 0.19 | 2.42 |
| XOR2xp5_ASAP7_75t_SL | 4 | 0.36 | 0.43 |
| AOI22xp5_ASAP7_75t_R | 12 | 0.13 | 1.72 |
| HAxp5_ASAP7_75t_R | 6 | 0.13 | 4.69 |
