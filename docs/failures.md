# Design failures

Each failure met while building Bidport, with its cause and its fix. Benches'
own faults are here too, marked as such.

| # | what failed | cause | fix |
|---|---|---|---|
| 1 | Bench (read, macro, power, standby): every figure after `linearize` was void ("vector vh is not available") | `linearize` makes a new current plot; vectors computed before it stay in the old one | levels are taken again from the linearized supply node; figures are printed before the plot changes |
