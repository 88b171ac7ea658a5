# Energy record

## Average power against toggle rate

| Rate | Power |
|---|---|
| 1 Hz | 2 nW |
