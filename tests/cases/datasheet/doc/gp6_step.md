# gp6 step

## Movement

| Process | Movement (V) | VPP term (V) | VDDL term (V) |
|---|---|---|---|
| tt | 0.746 | 0.314 | 0.576 |
| ss | 0.737 | 0.299 | 0.598 |
| ff | 0.775 | 0.335 | 0.557 |
