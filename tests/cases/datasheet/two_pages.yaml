# the same page twice: a datasheet is one page
pages: 2
expect: fail
must_mention: "2 pages"
