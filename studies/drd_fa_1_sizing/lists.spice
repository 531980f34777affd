* The sweep's points. The keeper and cross-coupled lengths go in pairs, one
* pair from each position of klist and xlist, and every pair is run with every
* tree width and every precharge pfet width. Lengths and widths in um.
* This file goes on ngspice's command line between the corner deck and the
* bench. It must not be included, because ngspice reads a $ in an included
* file as the start of a comment.
.control
setplot const
compose klist values 0.35 0.50 0.70 1.00 1.00
compose xlist values 0.35 0.50 0.70 1.00 0.50
set tlist = ( 0.42 0.50 0.58 )
set plist = ( 0.42 0.55 )
echo LISTS keeper $&klist cross $&xlist tree $tlist precharge $plist
.endc
