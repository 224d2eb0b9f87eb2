# ha_1 with its NAND2 output (net majb) cut, the same edit as tests/cases/lvs/ha_1_majb_cut:
# the met1 Rn wire from majb's n contact to the riser MV removed. Nothing pulls majb down,
# so COUT (= !majb) stays low where A&B must raise it, and SUM (whose OAI21 reads majb)
# goes wrong where majb must fall. The layout is Magic-extracted at test time with the
# corner's cell_rc style; the functional check must fail.
cell: viafinger_hd__ha_1
edits:
  - {op: remove, layer: met1, rect: [2.91, 0.43, 3.47, 0.57]}
expect: fail
# COUT must be wrong where A&B (majb must fall there)
must_fail:
  COUT: "(A&B)"
