# The kit's xschemrc sources a file of another kit that is not installed here and stops there,
# so it is caught and the lines below still run.
catch {source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc}
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
