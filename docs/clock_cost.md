# Clock cost of the domino cells (tt_025C_1v80)

Generated from lib/idlekeeper__tt_025C_1v80.lib by `make docs/clock_cost.md`.  Capacitance: AC at the precharge operating point.  Energy per cycle from VDD over one 5 ns precharge/evaluate cycle: idle (all inputs low, only the clocks toggle) and switching (all inputs rise during evaluate, X rises and is precharged back).  Input slew 0.05 ns, load 0.006 pF per drive unit.

| cell | family | fan-in | drive | CLK (fF) | CLKD (fF) | energy idle (fJ) | energy switching (fJ) |
|---|---|---|---|---|---|---|---|
| ik_hsdom_ao21_1 | HSAO21 | 3 | 1 | 1.62 | 1.66 | 8.0 | 61.5 |
| ik_hsdom_ao21_2 | HSAO21 | 3 | 2 | 1.62 | 1.66 | 7.9 | 89.3 |
| ik_hsdom_ao21_4 | HSAO21 | 3 | 4 | 1.62 | 1.66 | 7.9 | 147.8 |
| ik_hsdom_ao22_1 | HSAO22 | 4 | 1 | 1.62 | 1.66 | 8.1 | 62.7 |
| ik_hsdom_ao22_2 | HSAO22 | 4 | 2 | 1.62 | 1.66 | 8.0 | 89.8 |
| ik_hsdom_ao22_4 | HSAO22 | 4 | 4 | 1.62 | 1.66 | 8.0 | 150.2 |
| ik_d1dom_or4_1 | D1 | 4 | 1 | 2.88 | - | 0.3 | 62.8 |
| ik_d1dom_or4_2 | D1 | 4 | 2 | 2.88 | - | 0.3 | 93.3 |
| ik_d1dom_or4_4 | D1 | 4 | 4 | 2.88 | - | 0.3 | 156.4 |
| ik_d1dom_or4_8 | D1 | 4 | 8 | 2.88 | - | 0.3 | 277.1 |
| ik_d1dom_or8_1 | D1 | 8 | 1 | 2.89 | - | 0.5 | 74.1 |
| ik_d1dom_or8_2 | D1 | 8 | 2 | 2.89 | - | 0.5 | 105.0 |
| ik_d1dom_or8_4 | D1 | 8 | 4 | 2.89 | - | 0.5 | 168.6 |
| ik_d1dom_or8_8 | D1 | 8 | 8 | 2.89 | - | 0.6 | 290.0 |
| ik_d1dom_or16_1 | D1 | 16 | 1 | 2.90 | - | 1.0 | 95.0 |
| ik_d1dom_or16_2 | D1 | 16 | 2 | 2.90 | - | 1.0 | 126.4 |
| ik_d1dom_or16_4 | D1 | 16 | 4 | 2.90 | - | 1.0 | 191.0 |
| ik_d1dom_or16_8 | D1 | 16 | 8 | 2.90 | - | 1.5 | 313.9 |
| ik_cddom_or4_1 | CD | 4 | 1 | 1.62 | - | 0.0 | 60.2 |
| ik_cddom_or4_2 | CD | 4 | 2 | 1.62 | - | 0.0 | 90.3 |
| ik_cddom_or4_4 | CD | 4 | 4 | 1.62 | - | 0.0 | 152.8 |
| ik_cddom_or4_8 | CD | 4 | 8 | 1.62 | - | 0.0 | 273.4 |
| ik_cddom_or8_1 | CD | 8 | 1 | 1.62 | - | 0.0 | 68.9 |
| ik_cddom_or8_2 | CD | 8 | 2 | 1.62 | - | 0.0 | 99.2 |
| ik_cddom_or8_4 | CD | 8 | 4 | 1.62 | - | 0.0 | 161.8 |
| ik_cddom_or8_8 | CD | 8 | 8 | 1.62 | - | 0.0 | 282.6 |
| ik_cddom_or16_1 | CD | 16 | 1 | 1.62 | - | 0.0 | 86.4 |
| ik_cddom_or16_2 | CD | 16 | 2 | 1.62 | - | 0.0 | 116.6 |
| ik_cddom_or16_4 | CD | 16 | 4 | 1.62 | - | 0.0 | 179.6 |
| ik_cddom_or16_8 | CD | 16 | 8 | 1.62 | - | 0.0 | 300.9 |
| ik_hsdom_or4_1 | HS | 4 | 1 | 1.62 | 1.66 | 7.9 | 61.6 |
| ik_hsdom_or4_2 | HS | 4 | 2 | 1.62 | 1.66 | 7.9 | 89.2 |
| ik_hsdom_or4_4 | HS | 4 | 4 | 1.62 | 1.66 | 7.9 | 147.9 |
| ik_hsdom_or4_8 | HS | 4 | 8 | 1.62 | 1.66 | 7.8 | 268.1 |
| ik_hsdom_or8_1 | HS | 8 | 1 | 1.62 | 1.66 | 7.9 | 65.0 |
| ik_hsdom_or8_2 | HS | 8 | 2 | 1.62 | 1.66 | 7.9 | 94.6 |
| ik_hsdom_or8_4 | HS | 8 | 4 | 1.62 | 1.66 | 7.9 | 157.1 |
| ik_hsdom_or8_8 | HS | 8 | 8 | 1.62 | 1.66 | 7.8 | 277.6 |
| ik_hsdom_or16_1 | HS | 16 | 1 | 1.62 | 1.66 | 7.9 | 81.5 |
| ik_hsdom_or16_2 | HS | 16 | 2 | 1.62 | 1.66 | 7.9 | 112.0 |
| ik_hsdom_or16_4 | HS | 16 | 4 | 1.62 | 1.66 | 7.9 | 175.0 |
| ik_hsdom_or16_8 | HS | 16 | 8 | 1.62 | 1.66 | 7.8 | 295.3 |
