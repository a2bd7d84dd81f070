# -----------------------------------------------------------------------------
# xschemrc                       xschem set-up for the project's cells
# -----------------------------------------------------------------------------

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# batch runs need no socket to a waveform viewer
set bespice_listen_port {}
