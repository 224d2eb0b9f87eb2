"""viafinger: compact SKY130 adder standard cells (library viafinger_hd).

Layout is generated from primitive PCells (primitives.py) placed on the hd
template (template.py); rule values come from c4m-pdk-sky130's PDKMaster
technology object (tech.py), with one override table for the values where
the kit and Magic accept a tighter value.
"""

LIBRARY = "viafinger_hd"
__version__ = "0.1.0"
