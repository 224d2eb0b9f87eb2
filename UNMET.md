# UNMET: figures not yet met

The one list of what is not met yet. CI prints it; no release is cut while it holds a row.
Tests read it (tests/unmet.py): a figure that is not met must have a row here whose measured
value agrees with the simulation, and a row must go once its figure is met.

| id | figure | target | measured | note |
|---|---|---|---|---|
