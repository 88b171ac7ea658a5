# Safe timing region

## Run

`signoff sim benches/safe_region.toml safe_region --corner tt,slow,fast`, on the schematic.

## Result

At tt, every point from C1 of 3 pF up is safe, at every gap from -1.93 to 9.7 ns.
At slow, every point from C1 of 3.37 pF up is safe, at every gap from -2.12 to 10.5 ns.
At fast, every point from C1 of 2.65 pF up is safe, at every gap from -1.92 to 9.63 ns.
At tt, the design point has C1 of 4.425 pF and a gap of 3.36 ns, and is safe.
At slow, the design point has C1 of 4.968 pF and a gap of 3.648 ns, and is not safe.
At fast, the design point has C1 of 3.91 pF and a gap of 3.321 ns, and is safe.
