* ---------------------------------------------------------------------------
* ring.sp  three-stage NAND ring oscillator with its tuning banks
* ---------------------------------------------------------------------------
.subckt ring rel coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck vdd vss

* stages
xstage1 node3 rel node1 vdd vss ring_nand   $ rel holds node1 high, so one edge waits in standby
xstage2 node1 vdd node2 vdd vss ring_nand   $ b tied high, same load as stage 1
xstage3 node2 vdd node3 vdd vss ring_nand   $ b tied high, same load as stage 1

* coarse bank, binary
xcoarse0 coarse0 node1 node2 node3 vdd vss ring_coarse1  $ weight 1, one slice on each node
xcoarse1 coarse1 node1 node2 node3 vdd vss ring_coarse2  $ weight 2, one slice on each node
xcoarse2 coarse2 node1 node2 node3 vdd vss ring_coarse4  $ weight 4, one slice on each node
xcoarse3 coarse3 node1 node2 node3 vdd vss ring_coarse8  $ weight 8, one slice on each node
xcoarse4 coarse4 node1 node2 node3 vdd vss ring_coarse16 $ weight 16, one slice on each node
xcoarse5 coarse5 node1 node2 node3 vdd vss ring_coarse32 $ weight 32, one slice on each node
xcoarse6 coarse6 node1 node2 node3 vdd vss ring_coarse64 $ weight 64, one slice on each node

* fine bank, thermometer
* Unit i sits on node (i mod 3) + 1, so a rising fine code loads the nodes in turn.
xfine0 fine0 node1 vdd ring_fine         $ one fine unit
xfine1 fine1 node2 vdd ring_fine         $ one fine unit
xfine2 fine2 node3 vdd ring_fine         $ one fine unit
xfine3 fine3 node1 vdd ring_fine         $ one fine unit
xfine4 fine4 node2 vdd ring_fine         $ one fine unit
xfine5 fine5 node3 vdd ring_fine         $ one fine unit
xfine6 fine6 node1 vdd ring_fine         $ one fine unit
xfine7 fine7 node2 vdd ring_fine         $ one fine unit
xfine8 fine8 node3 vdd ring_fine         $ one fine unit
xfine9 fine9 node1 vdd ring_fine         $ one fine unit
xfine10 fine10 node2 vdd ring_fine       $ one fine unit
xfine11 fine11 node3 vdd ring_fine       $ one fine unit
xfine12 fine12 node1 vdd ring_fine       $ one fine unit
xfine13 fine13 node2 vdd ring_fine       $ one fine unit
xfine14 fine14 node3 vdd ring_fine       $ one fine unit
xfine15 fine15 node1 vdd ring_fine       $ one fine unit
xfine16 fine16 node2 vdd ring_fine       $ one fine unit
xfine17 fine17 node3 vdd ring_fine       $ one fine unit
xfine18 fine18 node1 vdd ring_fine       $ one fine unit
xfine19 fine19 node2 vdd ring_fine       $ one fine unit
xfine20 fine20 node3 vdd ring_fine       $ one fine unit
xfine21 fine21 node1 vdd ring_fine       $ one fine unit
xfine22 fine22 node2 vdd ring_fine       $ one fine unit
xfine23 fine23 node3 vdd ring_fine       $ one fine unit
xfine24 fine24 node1 vdd ring_fine       $ one fine unit
xfine25 fine25 node2 vdd ring_fine       $ one fine unit
xfine26 fine26 node3 vdd ring_fine       $ one fine unit
xfine27 fine27 node1 vdd ring_fine       $ one fine unit
xfine28 fine28 node2 vdd ring_fine       $ one fine unit
xfine29 fine29 node3 vdd ring_fine       $ one fine unit
xfine30 fine30 node1 vdd ring_fine       $ one fine unit
xfine31 fine31 node2 vdd ring_fine       $ one fine unit
xfine32 fine32 node3 vdd ring_fine       $ one fine unit
xfine33 fine33 node1 vdd ring_fine       $ one fine unit
xfine34 fine34 node2 vdd ring_fine       $ one fine unit
xfine35 fine35 node3 vdd ring_fine       $ one fine unit
xfine36 fine36 node1 vdd ring_fine       $ one fine unit
xfine37 fine37 node2 vdd ring_fine       $ one fine unit
xfine38 fine38 node3 vdd ring_fine       $ one fine unit
xfine39 fine39 node1 vdd ring_fine       $ one fine unit
xfine40 fine40 node2 vdd ring_fine       $ one fine unit
xfine41 fine41 node3 vdd ring_fine       $ one fine unit
xfine42 fine42 node1 vdd ring_fine       $ one fine unit
xfine43 fine43 node2 vdd ring_fine       $ one fine unit
xfine44 fine44 node3 vdd ring_fine       $ one fine unit
xfine45 fine45 node1 vdd ring_fine       $ one fine unit
xfine46 fine46 node2 vdd ring_fine       $ one fine unit
xfine47 fine47 node3 vdd ring_fine       $ one fine unit
xfine48 fine48 node1 vdd ring_fine       $ one fine unit
xfine49 fine49 node2 vdd ring_fine       $ one fine unit
xfine50 fine50 node3 vdd ring_fine       $ one fine unit
xfine51 fine51 node1 vdd ring_fine       $ one fine unit
xfine52 fine52 node2 vdd ring_fine       $ one fine unit
xfine53 fine53 node3 vdd ring_fine       $ one fine unit
xfine54 fine54 node1 vdd ring_fine       $ one fine unit
xfine55 fine55 node2 vdd ring_fine       $ one fine unit
xfine56 fine56 node3 vdd ring_fine       $ one fine unit
xfine57 fine57 node1 vdd ring_fine       $ one fine unit
xfine58 fine58 node2 vdd ring_fine       $ one fine unit
xfine59 fine59 node3 vdd ring_fine       $ one fine unit
xfine60 fine60 node1 vdd ring_fine       $ one fine unit
xfine61 fine61 node2 vdd ring_fine       $ one fine unit
xfine62 fine62 node3 vdd ring_fine       $ one fine unit
xfine63 fine63 node1 vdd ring_fine       $ one fine unit

* proportional elements
xprop1 prop1 node2 vdd ring_fine         $ one fine unit on a node with 21 fine units
xprop0 prop0 node3 vdd vss ring_quarter  $ a quarter unit on the other such node

* tap
xtap1 node1 dummy1 vdd vss ring_tap      $ dummy, equal load on node1
xtap2 node2 tap vdd vss ring_tap         $ node2 is low in standby, so ck rises first
xtap3 node3 dummy3 vdd vss ring_tap      $ dummy, equal load on node3
xdrive tap ck vdd vss ring_drive         $ drives div4 and ckgate
.ends ring
