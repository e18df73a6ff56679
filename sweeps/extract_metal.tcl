# Capacitance-only extraction of the drawn CDAC with one of the metal corner styles.
# Run by sweeps/extract_metal.py, which sets BOULE_GDS, BOULE_STYLE and BOULE_OUT.
drc off
gds read $env(BOULE_GDS)
load boule_cdac
select top cell
expand

# EXTRACT
extract style ngspice($env(BOULE_STYLE))
extract no resistance
extract do aliases
extract path [file dirname $env(BOULE_OUT)]
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p [file dirname $env(BOULE_OUT)] -o $env(BOULE_OUT)
quit -noprompt
