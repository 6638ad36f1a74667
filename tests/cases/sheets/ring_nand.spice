.subckt ring_nand a b y vdd vss
*.PININFO a:I b:I y:O vdd:B vss:B
C1 y vss {cwire*cscale*ring_wire} m=1
C2 p1 vss {cwire*cscale*ring_wire} m=1
C4 n1 vss {cwire*cscale*ring_wire} m=1
C5 n2 vss {cwire*cscale*ring_wire} m=1
Nna1 n1 a n2 vss nmos_slvt l=20n nfin=54 asej={( 54 *27n-20n)*17n*(1+ 0 )} adej={( 54 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 0 )+ 0 *( 54 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 54 *27n-20n)}
Nna2 n2 a vss vss nmos_slvt l=20n nfin=54 asej={( 54 *27n-20n)*17n*(1+ 1 )} adej={( 54 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 54 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 54 *27n-20n)}
Nnb y b n1 vss nmos_slvt l=20n nfin=54 asej={( 54 *27n-20n)*17n*(1+ 0 )} adej={( 54 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 54 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 54 *27n-20n)}
Npa1 y a p1 vdd pmos_slvt l=20n nfin=54 asej={( 54 *27n-20n)*17n*(1+ 0 )} adej={( 54 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 54 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 54 *27n-20n)}
Npa2 p1 a vdd vdd pmos_slvt l=20n nfin=54 asej={( 54 *27n-20n)*17n*(1+ 1 )} adej={( 54 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 54 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 54 *27n-20n)}
Npb y b vdd vdd pmos_slvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
.ends
