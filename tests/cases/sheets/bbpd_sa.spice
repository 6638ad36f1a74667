.subckt bbpd_sa clk d ref sn rn vdd vss
*.PININFO clk:I d:I ref:I sn:O rn:O vdd:B vss:B
Cw1 sn vss {cwire*cscale} m=1
Cw2 rn vss {cwire*cscale} m=1
Cw3 xs vss {cwire*cscale} m=1
Cw4 xr vss {cwire*cscale} m=1
Cw5 tail vss {cwire*cscale} m=1
Nin xs d tail vss nmos_lvt l=20n nfin=6 asej={( 6 *27n-20n)*17n*(1+ 1 )} adej={( 6 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 6 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 6 *27n-20n)}
Nppr rn clk vdd vdd pmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 1 )} adej={( 1 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)}
Npps sn clk vdd vdd pmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 1 )} adej={( 1 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)}
Npxr rn sn vdd vdd pmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Npxs sn rn vdd vdd pmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Nref xr ref tail vss nmos_lvt l=20n nfin=6 asej={( 6 *27n-20n)*17n*(1+ 1 )} adej={( 6 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 6 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 6 *27n-20n)}
Ntail tail clk vss vss nmos_lvt l=20n nfin=8 asej={( 8 *27n-20n)*17n*(1+ 1 )} adej={( 8 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 8 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 8 *27n-20n)}
Nxr rn sn xr vss nmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 0 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Nxs sn rn xs vss nmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 0 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
.ends
