# the LEF abstract of a drawn cell, from its GDS: pins on their own metal, the rest one obstruction
gds readonly true
gds read $env(LEF_GDS)
load $env(LEF_CELL)
select top cell
lef write $env(LEF_OUT) -hide
quit -noprompt
