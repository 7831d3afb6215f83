# =============================================================================
# xschemrc    xschem set-up of the band-pass schematics
# =============================================================================

# Start xschem from the project root: xschem --rcfile xschem/xschemrc xschem/bandpass.sch
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
