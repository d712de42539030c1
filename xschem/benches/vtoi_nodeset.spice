* start values for the V-to-I's operating point at the input vid and common mode cm, from the extracted V-to-I
* with the bias, each at the middle of its spread over the corners
.nodeset v(iout)={0.751+0.23*vid}
.nodeset v(xdut.o1)={vdd-1.089-0.702*vid} v(xdut.o2)={vdd-1.089+0.702*vid} v(xdut.d1)={vdd-0.997} v(xdut.d2)={vdd-0.997}
.nodeset v(xdut.ra)={vdd/2+cm+vid/2} v(xdut.rb)={vdd/2+cm-vid/2} v(xdut.rm)={vdd/2+cm}
.nodeset v(xdut.t1)={vdd/2+cm+0.406*vid-0.862} v(xdut.t2)={vdd/2+cm-0.406*vid-0.862} v(xdut.y)={0.853-0.48*vid}
