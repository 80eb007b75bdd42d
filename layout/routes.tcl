# Extract a top's own routes, without the leaves, for ascwd.routecap
set cell $env(TOP)
gds readonly true
gds read ${cell}_routes.gds
load ${cell}_routes
extract all
ext2spice cthresh 0
ext2spice -o ${cell}_routes.spice
quit -noprompt
