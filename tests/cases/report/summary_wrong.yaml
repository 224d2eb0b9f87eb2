# the summary line claims a 0.1 % input cap difference at tt (the table says 0.4 %)
expect: fail
must_mention: "summary tt input cap"
edits:
  - {op: replace, old: "input cap 0.4 %, leakage 0.0 %; ss", new: "input cap 0.1 %, leakage 0.0 %; ss"}
