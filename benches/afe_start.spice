* The open sense gates leave the hold nodes on leakage alone, the comparator's
* reset leaves its tail the same way, and the SR latch has two states. Without a
* start the operating point fails and ngspice falls back to a transient one,
* which leaves the latch metastable. Gmin stepping ignores the nodesets, so the
* first Newton solve gets 500 iterations.
.nodeset v(xdut.xcomp.qb)={vdd} v(xdut.xcomp.tail)=0 v(xdut.cmp_p)=0 v(xdut.cmp_n)=0
.options itl1=500
