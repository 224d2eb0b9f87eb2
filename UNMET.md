# UNMET: figures not yet met

The one list of what is not met yet. CI prints it. No release is cut while it holds a row.

| figure | target | measured | issue |
|---|---|---|---|
