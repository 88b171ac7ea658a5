# Energy record

## Charge and energy per edge

| Corner | Rising edge |
|---|---|
| tt | 198 pC |

## Average power against toggle rate

| Rate | Power |
|---|---|
| 1 Hz | 2 nW |

## Holds

| Corner | Longest hold |
|---|---|
| tt | 1.3 s |
