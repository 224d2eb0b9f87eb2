"""Characterization of viafinger_hd cells: ngspice models, NLDM tables, functional checks."""
