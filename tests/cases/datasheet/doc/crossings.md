# Crossings record

### tb_translator

| Figure | Netlist | slow_hot | fs |
|---|---|---|---|
| trim_settle_ns | schematic | 9.819 | 7.974 |

### tb_deadtime

| Figure | Netlist | slow_hot | fs |
|---|---|---|---|
| ivddl_low_na | schematic | 101.5 | 838.2 |
| ivddl_high_na | schematic | 0.2156 | 0.08978 |
