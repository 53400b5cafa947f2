* Starting point of the code sweeps (benches trim and tc, and the search's sweep deck)
*
* Under ngspice's HSPICE mode every point of a dc sweep is a new operating point from the
* devices' initial guesses, which this circuit only reaches by gmin stepping. Each deck takes
* one operating point of its sample, sets these parameters to its node voltages by alterparam
* and reloads the circuit with reset, so that every code starts from there. The nodes are the
* loop nodes, VREF, each generator's DA, DB, NB and SR, and the mirror's own nodes: its cascode
* drains, follower amplifiers and flip. Without the last, every code stepped again once
* mirror_sub had its followers (failure note "Search bench stopped by its own time limit in CI").
.param start_n1=0 start_n2=0 start_vref=0
+ start_da1=0 start_db1=0 start_nb1=0 start_sr1=0 start_da2=0 start_db2=0 start_nb2=0 start_sr2=0
+ start_mp1=0 start_mp2=0 start_mvc1=0 start_mvc2=0 start_mf=0 start_mza=0 start_mzb=0
+ start_mu1=0 start_mw1=0 start_mx1=0 start_mt1=0 start_mu2=0 start_mw2=0 start_mx2=0 start_mt2=0
.nodeset v(xdut.n1)={start_n1} v(xdut.n2)={start_n2} v(vref)={start_vref}
+ v(xdut.xcore.da1)={start_da1} v(xdut.xcore.db1)={start_db1} v(xdut.xcore.nb1)={start_nb1}
+ v(xdut.xcore.sr1)={start_sr1} v(xdut.xcore.da2)={start_da2} v(xdut.xcore.db2)={start_db2}
+ v(xdut.xcore.nb2)={start_nb2} v(xdut.xcore.sr2)={start_sr2}
+ v(xdut.xcore.xmirror.p1)={start_mp1} v(xdut.xcore.xmirror.p2)={start_mp2}
+ v(xdut.xcore.xmirror.vc1)={start_mvc1} v(xdut.xcore.xmirror.vc2)={start_mvc2}
+ v(xdut.xcore.xmirror.f)={start_mf} v(xdut.xcore.xmirror.za)={start_mza}
+ v(xdut.xcore.xmirror.zb)={start_mzb} v(xdut.xcore.xmirror.u1)={start_mu1}
+ v(xdut.xcore.xmirror.w1)={start_mw1} v(xdut.xcore.xmirror.x1)={start_mx1}
+ v(xdut.xcore.xmirror.t1)={start_mt1} v(xdut.xcore.xmirror.u2)={start_mu2}
+ v(xdut.xcore.xmirror.w2)={start_mw2} v(xdut.xcore.xmirror.x2)={start_mx2}
+ v(xdut.xcore.xmirror.t2)={start_mt2}
