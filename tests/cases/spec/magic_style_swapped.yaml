# ss cells extracted with the ff (lrlc) style
target: magic_style
set: {ss: ngspice(lrlc)}
expect: 'corner_style:ss'
