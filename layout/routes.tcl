# Extract the top's own routes, without the leaves, for ascwd.routecap
gds readonly true
gds read ascwakedriver_routes.gds
load ascwakedriver_routes
extract all
ext2spice cthresh 0
ext2spice -o ascwakedriver_routes.spice
quit -noprompt
