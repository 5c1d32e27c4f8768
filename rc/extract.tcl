# Magic extraction of one drawn cell, plain and with its resistance network
set cell $::env(RC_CELL)

gds read $::env(RC_GDS)
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# The plain netlist is extracted first, because "extract do resistance" moves a few percent of
# each net's area capacitance and sign-off extracts without it.
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ${cell}_c.spice

extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice extresist on
ext2spice -o ${cell}_rc.spice
quit -noprompt
