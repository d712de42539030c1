* start values for the bias's operating point, so that Newton converges from them without gmin stepping
* read from the extracted bias at typical and 3.3 V, NA and CB at the middle of their spread over the corners,
* and the start-up chain as fractions of VDD from ss_wcs, -40 C and 2.7 V; a stale value costs time, not accuracy
.nodeset v(xbias.pa)={vdd-0.874} v(xbias.cp)={vdd-0.905} v(xbias.pr)={vdd-1.099}
.nodeset v(xbias.na)=0.64 v(xbias.ca)=0.658 v(xbias.cb)=1.58
.nodeset v(xbias.su)={vdd} v(xbias.sx)={vdd} v(xbias.rs)=0.06 v(xbias.sb)=0.001
.nodeset v(iref)=0.759 v(isense)=0.759 v(ivtoi)=0.866 v(iexc)=0.206
.nodeset v(xbias.sw1)={vdd-0.0081*(vdd-0.06)} v(xbias.sw2)={vdd-0.0164*(vdd-0.06)} v(xbias.sw3)={vdd-0.0248*(vdd-0.06)} v(xbias.sw4)={vdd-0.0333*(vdd-0.06)}
.nodeset v(xbias.sw5)={vdd-0.0420*(vdd-0.06)} v(xbias.sw6)={vdd-0.0509*(vdd-0.06)} v(xbias.sw7)={vdd-0.0599*(vdd-0.06)} v(xbias.sw8)={vdd-0.0692*(vdd-0.06)}
.nodeset v(xbias.sw9)={vdd-0.0786*(vdd-0.06)} v(xbias.sw10)={vdd-0.0882*(vdd-0.06)} v(xbias.sw11)={vdd-0.0981*(vdd-0.06)} v(xbias.sw12)={vdd-0.1082*(vdd-0.06)}
.nodeset v(xbias.sw13)={vdd-0.1185*(vdd-0.06)} v(xbias.sw14)={vdd-0.1291*(vdd-0.06)} v(xbias.sw15)={vdd-0.1401*(vdd-0.06)} v(xbias.sw16)={vdd-0.1514*(vdd-0.06)}
.nodeset v(xbias.sw17)={vdd-0.1630*(vdd-0.06)} v(xbias.sw18)={vdd-0.1750*(vdd-0.06)} v(xbias.sw19)={vdd-0.1875*(vdd-0.06)} v(xbias.sw20)={vdd-0.2005*(vdd-0.06)}
.nodeset v(xbias.sw21)={vdd-0.2140*(vdd-0.06)} v(xbias.sw22)={vdd-0.2282*(vdd-0.06)} v(xbias.sw23)={vdd-0.2431*(vdd-0.06)} v(xbias.sw24)={vdd-0.2589*(vdd-0.06)}
.nodeset v(xbias.sw25)={vdd-0.2758*(vdd-0.06)} v(xbias.sw26)={vdd-0.2939*(vdd-0.06)} v(xbias.sw27)={vdd-0.3137*(vdd-0.06)} v(xbias.sw28)={vdd-0.3357*(vdd-0.06)}
.nodeset v(xbias.sw29)={vdd-0.3607*(vdd-0.06)} v(xbias.sw30)={vdd-0.3907*(vdd-0.06)} v(xbias.sw31)={vdd-0.4304*(vdd-0.06)}
