# a description too long for the header (drawn without the generator's own fit check): words
# beyond the right margin are outside every region
check_fit: false
edits:
  - {op: set, at: desc, value: "The 28-transistor mirror full adder, COUT = maj(A,B,CIN), SUM = A^B^CIN, with a description that runs past the right margin of the page"}
expect: fail
must_mention: "outside every region"
