# The kit's file takes its folders from PDK and PDK_ROOT in the environment, and PDK can
# name another kit there, so both are set before it is read.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# PROJECT CELLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
