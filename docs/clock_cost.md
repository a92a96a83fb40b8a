# Clock cost of the domino cells (tt_025C_1v80)

Generated from lib/idlekeeper__tt_025C_1v80.lib by `make docs/clock_cost.md`.  Capacitance: AC at the precharge operating point.  Energy per cycle from VDD over one 5 ns precharge/evaluate cycle: idle (all inputs low, only the clocks toggle) and switching (all inputs rise during evaluate, X rises and is precharged back).  Input slew 0.05 ns, load 0.006 pF per drive unit.

| cell | family | fan-in | drive | CLK (fF) | CLKD (fF) | energy idle (fJ) | energy switching (fJ) |
|---|---|---|---|---|---|---|---|
| ik_hsdom_ao21_1 | HSAO21 | 3 | 1 | 1.07 | 1.79 | 8.9 | 49.4 |
| ik_hsdom_ao21_2 | HSAO21 | 3 | 2 | 1.08 | 1.79 | 9.3 | 85.6 |
| ik_hsdom_ao21_4 | HSAO21 | 3 | 4 | 1.36 | 1.79 | 9.8 | 147.7 |
| ik_hsdom_ao22_1 | HSAO22 | 4 | 1 | 1.06 | 1.79 | 9.0 | 50.5 |
| ik_hsdom_ao22_2 | HSAO22 | 4 | 2 | 1.13 | 1.79 | 9.5 | 87.1 |
| ik_hsdom_ao22_4 | HSAO22 | 4 | 4 | 1.41 | 1.79 | 10.0 | 149.1 |
| ik_d1dom_or4_1 | D1 | 4 | 1 | 2.72 | - | 0.1 | 63.0 |
| ik_d1dom_or4_2 | D1 | 4 | 2 | 2.82 | - | 0.1 | 97.7 |
| ik_d1dom_or4_4 | D1 | 4 | 4 | 3.22 | - | 0.1 | 166.5 |
| ik_d1dom_or4_8 | D1 | 4 | 8 | 4.01 | - | 0.2 | 302.2 |
| ik_d1dom_or8_1 | D1 | 8 | 1 | 2.81 | - | 0.3 | 73.9 |
| ik_d1dom_or8_2 | D1 | 8 | 2 | 3.00 | - | 0.3 | 109.7 |
| ik_d1dom_or8_4 | D1 | 8 | 4 | 3.39 | - | 0.3 | 179.4 |
| ik_d1dom_or8_8 | D1 | 8 | 8 | 4.64 | - | 0.4 | 317.0 |
| ik_d1dom_or16_1 | D1 | 16 | 1 | 3.15 | - | 0.8 | 95.1 |
| ik_d1dom_or16_2 | D1 | 16 | 2 | 3.34 | - | 0.8 | 131.6 |
| ik_d1dom_or16_4 | D1 | 16 | 4 | 3.74 | - | 0.8 | 203.4 |
| ik_d1dom_or16_8 | D1 | 16 | 8 | 5.00 | - | 0.8 | 344.2 |
| ik_cddom_or4_1 | CD | 4 | 1 | 1.07 | - | 0.0 | 59.2 |
| ik_cddom_or4_2 | CD | 4 | 2 | 1.08 | - | 0.0 | 90.7 |
| ik_cddom_or4_4 | CD | 4 | 4 | 1.38 | - | 0.0 | 151.9 |
| ik_cddom_or4_8 | CD | 4 | 8 | 1.99 | - | 0.0 | 277.1 |
| ik_cddom_or8_1 | CD | 8 | 1 | 1.09 | - | 0.0 | 68.3 |
| ik_cddom_or8_2 | CD | 8 | 2 | 1.23 | - | 0.0 | 100.1 |
| ik_cddom_or8_4 | CD | 8 | 4 | 1.55 | - | 0.0 | 161.6 |
| ik_cddom_or8_8 | CD | 8 | 8 | 2.16 | - | 0.0 | 287.0 |
| ik_cddom_or16_1 | CD | 16 | 1 | 1.42 | - | 0.0 | 87.4 |
| ik_cddom_or16_2 | CD | 16 | 2 | 1.57 | - | 0.0 | 119.5 |
| ik_cddom_or16_4 | CD | 16 | 4 | 1.88 | - | 0.0 | 181.0 |
| ik_cddom_or16_8 | CD | 16 | 8 | 3.07 | - | 0.0 | 307.3 |
| ik_hsdom_or4_1 | HS | 4 | 1 | 1.07 | 1.79 | 9.1 | 51.5 |
| ik_hsdom_or4_2 | HS | 4 | 2 | 1.10 | 1.79 | 9.5 | 87.8 |
| ik_hsdom_or4_4 | HS | 4 | 4 | 1.38 | 1.78 | 9.6 | 144.5 |
| ik_hsdom_or4_8 | HS | 4 | 8 | 2.00 | 1.78 | 10.6 | 271.3 |
| ik_hsdom_or8_1 | HS | 8 | 1 | 1.09 | 1.79 | 9.6 | 60.3 |
| ik_hsdom_or8_2 | HS | 8 | 2 | 1.27 | 1.79 | 10.1 | 97.1 |
| ik_hsdom_or8_4 | HS | 8 | 4 | 1.55 | 1.78 | 10.1 | 154.1 |
| ik_hsdom_or8_8 | HS | 8 | 8 | 2.16 | 1.78 | 11.1 | 281.2 |
| ik_hsdom_or16_1 | HS | 16 | 1 | 1.42 | 1.79 | 10.6 | 78.6 |
| ik_hsdom_or16_2 | HS | 16 | 2 | 1.60 | 1.79 | 11.1 | 115.7 |
| ik_hsdom_or16_4 | HS | 16 | 4 | 1.88 | 1.78 | 11.1 | 172.7 |
| ik_hsdom_or16_8 | HS | 16 | 8 | 3.11 | 1.78 | 11.7 | 301.0 |
