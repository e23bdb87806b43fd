# flopmux__cfglat_1

Write-enabled configuration latch (Q follows D while WE is high, holds while WE is low; no QN)

## Function

- `Q = IQ` (cell.yaml)
- `Q = IQ` (Liberty tt_025C_1v80)

## Pins

| pin | direction | C tt_025C_1v80 (pF) | C ss_100C_1v60 (pF) | C ff_n40C_1v95 (pF) |
|---|---|---|---|---|
| D | input | 0.001840 | 0.001794 | 0.001874 |
| WE | input | 0.005008 | 0.004872 | 0.005107 |
| Q | output | - | - | - |
| VPWR, VGND | power, ground (met1 rails) | | | |
| VPB, VNB | nwell, pwell | | | |

## Area

- 10 sites x 1 row (unithd 0.46 x 2.72 um): 4.600 x 2.720 um = 12.5120 um2 (GDS prBoundary)
- Liberty area: tt_025C_1v80 12.5120 um2, ss_100C_1v60 12.5120 um2, ff_n40C_1v95 12.5120 um2

## Timing

Tables read at input transition 0.05 ns and output load 0.005 pF (bilinear interpolation; `*` = point outside the table index, nearest index used). Times in ns.

| corner | arc | type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | WE -> D | setup_falling | 0.1314 | 0.1771 | - | - |
| tt_025C_1v80 | WE -> D | hold_falling | -0.1056 | -0.1735 | - | - |
| tt_025C_1v80 | D -> Q | combinational positive_unate | 0.2087 | 0.2682 | 0.1326 | 0.0825 |
| tt_025C_1v80 | WE -> Q | rising_edge non_unate | 0.2078 | 0.2966 | 0.1314 | 0.0824 |
| tt_025C_1v80 | WE -> WE | min_pulse_width | 0.2037 | - | - | - |
| ss_100C_1v60 | WE -> D | setup_falling | 0.2178 | 0.2796 | - | - |
| ss_100C_1v60 | WE -> D | hold_falling | -0.1872 | -0.2705 | - | - |
| ss_100C_1v60 | D -> Q | combinational positive_unate | 0.3375 | 0.4299 | 0.1955 | 0.1343 |
| ss_100C_1v60 | WE -> Q | rising_edge non_unate | 0.3386 | 0.4801 | 0.1925 | 0.1328 |
| ss_100C_1v60 | WE -> WE | min_pulse_width | 0.3317 | - | - | - |
| ff_n40C_1v95 | WE -> D | setup_falling | 0.0891 | 0.1231 | - | - |
| ff_n40C_1v95 | WE -> D | hold_falling | -0.0677 | -0.1198 | - | - |
| ff_n40C_1v95 | D -> Q | combinational positive_unate | 0.1471 | 0.1857 | 0.1002 | 0.0589 |
| ff_n40C_1v95 | WE -> Q | rising_edge non_unate | 0.1454 | 0.2009 | 0.0997 | 0.0588 |
| ff_n40C_1v95 | WE -> WE | min_pulse_width | 0.1357 | - | - | - |

## Power

Leakage in nW; internal energy per output transition in pJ (capacitive_load_unit x voltage_unit^2) at the same table point.

| corner | leakage (average) | leakage by state | internal energy rise / fall |
|---|---|---|---|
| tt_025C_1v80 | 0.005311 | !D&!WE&!Q: 0.00274798, !D&!WE&Q: 0.00287982, !D&WE&!Q: 0.00778952, D&!WE&!Q: 0.00278475, D&!WE&Q: 0.00530984, D&WE&Q: 0.0103513 | D(-): -0.00122 / 0.00300; Q(D): 0.02091 / 0.00943; Q(WE): 0.02070 / 0.00612; WE(-): -0.00206 / 0.01348 |
| ss_100C_1v60 | 0.010599 | !D&!WE&!Q: 0.00902537, !D&!WE&Q: 0.0109622, !D&WE&!Q: 0.0109016, D&!WE&!Q: 0.010284, D&!WE&Q: 0.0102717, D&WE&Q: 0.012148 | D(-): -0.00098 / 0.00232; Q(D): 0.01685 / 0.00770; Q(WE): 0.01694 / 0.00521; WE(-): -0.00135 / 0.01078 |
| ff_n40C_1v95 | 0.014452 | !D&!WE&!Q: 0.00721245, !D&!WE&Q: 0.00744125, !D&WE&!Q: 0.0216126, D&!WE&!Q: 0.00721462, D&!WE&Q: 0.014415, D&WE&Q: 0.0288152 | D(-): -0.00142 / 0.00359; Q(D): 0.02410 / 0.01073; Q(WE): 0.02358 / 0.00665; WE(-): -0.00268 / 0.01575 |

## Layout

![flopmux__cfglat_1 layout](flopmux__cfglat_1.png)

Layers: nwell light green, diff green, poly red, licon dark brown, li1 blue (pin shapes darker), mcon black, met1 purple, prBoundary black outline.

Sources: `flopmux__tt_025C_1v80.lib`, `flopmux__ss_100C_1v60.lib`, `flopmux__ff_n40C_1v95.lib`, `flopmux__cfglat_1.gds`.
