# ha_1: a wire of an internal net slotted across (one spacing rule long, clear of the cuts):
# the net falls in two pieces and LVS fails.
damage: cut
cell: viafinger_hd__ha_1
expect: caught
