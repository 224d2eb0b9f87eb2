"""Sign-off wrappers: Magic DRC and extraction, KLayout DRC, netgen LVS, layer checks.
The Tcl each tool runs sits next to its wrapper."""
