# site width 0.46 -> 0.47
target: template
set: {site_width: 0.47}
expect: site_width
