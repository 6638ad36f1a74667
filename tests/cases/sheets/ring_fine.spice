.subckt ring_fine code node vdd
*.PININFO code:I node:B vdd:B
Nv code node code vdd pmos_slvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 1 )} adej={( 1 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)}
.ends
