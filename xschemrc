# xschem set-up of the project: the kit's symbols, then the project's cells
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
