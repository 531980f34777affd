* The sweep's widths in um, read by sweep.spice. Every nfet is within the t7
* N band as well as the t8 one, and every pfet finger within both P bands.
.control
set passlist = ( 0.42 0.50 0.58 )
set xlist = ( 0.42 0.55 0.675 )
set nlist = ( 0.42 0.46 0.50 0.54 0.585 )
set mlist = ( 1 2 )
set p1list = ( 0.55 0.60 0.675 )
set p2list = ( 0.42 0.46 0.50 )
.endc
