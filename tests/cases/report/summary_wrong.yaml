# the summary line claims a 2.9 % cycle energy difference at tt (the table says 3.6 %)
expect: fail
must_mention: "summary tt cycle energy"
edits:
  - {op: replace, old: "tt: delays and transitions 0.7 %, cycle energy 3.6 %", new: "tt: delays and transitions 0.7 %, cycle energy 2.9 %"}
