#-----------------------------------------------------------------------------
# xschemrc  Project xschemrc for runs started in this folder
#-----------------------------------------------------------------------------

# CACE netlists bgr.sch from this folder, and xschem reads ./xschemrc first.
source [file join [file dirname [file normalize [info script]]] .. .. xschem xschemrc]
