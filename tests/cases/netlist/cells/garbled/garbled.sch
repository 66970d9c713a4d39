* ------------------------------------------------------------------------------
* garbled.sch : schematic that is not an xschem file
* ------------------------------------------------------------------------------
C {ipin.sym} 0 0 0 0 {name=p1 lab=A
