# -----------------------------------------------------------------------------
# xschemrc                       xschem set-up for the project's cells
# -----------------------------------------------------------------------------

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# batch runs need no socket to a waveform viewer
set bespice_listen_port {}

# netlists without junction areas, as make netlists writes them, so that
# CACE's netlist of a cell equals the sign-off netlist
set lvs_netlist 1
