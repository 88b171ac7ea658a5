# Long-hold record

| Corner | VPP (V) | Code | Longest OUT-high time | Limited by |
|---|---|---|---|---|
| fast | 9 | 1 | 58.7 ms | drop |
| slow | 9 | 3 | 6.5 s | stress |
