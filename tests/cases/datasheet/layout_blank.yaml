# the layout picture without its layers (outline and labels only): too little ink in the render
edits:
  - {op: set, at: layout.layers, value: []}
expect: fail
must_mention: "render: region layout"
