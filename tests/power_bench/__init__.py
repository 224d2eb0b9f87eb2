"""The end-to-end power check (issue 18, part 2), independent of the characterizer: a
fixed-seed sequence of input changes simulated on a cell's netlist against the energy a
static timing tool's power accounting predicts from a Liberty file (README in run.py)."""
