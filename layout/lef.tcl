# Write the macro's LEF abstract from its GDS
gds readonly true
gds read ascwakedriver.gds
load ascwakedriver
lef write ascwakedriver.lef -hide
quit -noprompt
