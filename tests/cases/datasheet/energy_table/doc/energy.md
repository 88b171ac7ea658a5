# Energy record

| Rate | Power |
|---|---|
| 1 Hz | 2 nW |
