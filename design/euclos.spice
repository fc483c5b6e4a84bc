* EUCLOS top level

.subckt euclos vdd vss inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd
* vb carries Id from the bias block into the squarer's tail diode (the squarer's port id_sq)
Xbias vdd vss iref nb ncgm vb strbot sq hold nh bias
Xsq vdd vss inp inn vb sq zero squarer
Xfilt vdd vss sq filt nb filt gmc_filter
Xdec vdd vss thr0 thr1 thr2 thr3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 thr_decoder
Xstr vdd vss zero strbot vth sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 hold thr_string
* The tap reaches the comparator through a follower with the filter's mirror at half size, so the
* follower's systematic offset reaches both inputs alike. Its inverting input fb is tied to vthf.
Xbuf vdd vss vth vthf nb hold vthf tap_buffer
Xcmp vdd vss vthf filt hyst0 hyst1 hyst2 nh ncgm sd comparator
* Estimated wire loads between blocks (5 fF a net) until the blocks are drawn.
Cw_sq sq vss 5f
Cw_zero zero vss 5f
Cw_filt filt vss 5f
Cw_vth vth vss 5f
Cw_vthf vthf vss 5f
Cw_vb vb vss 5f
Cw_nb nb vss 5f
Cw_ncgm ncgm vss 5f
Cw_strbot strbot vss 5f
.ends euclos
