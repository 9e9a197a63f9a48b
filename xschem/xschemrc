# sky130 device symbols from the PDK, then this folder for similarity.sym
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The PDK's rc makes every xschem start listen on a TCP port for a waveform
# viewer. We turn that off, since batch netlisting has no use for it.
set bespice_listen_port {}
