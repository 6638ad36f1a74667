.subckt ckgate_latch d g gb q vdd vss
*.PININFO d:I g:I gb:I q:O vdd:B vss:B
Cw1 x vss {cwire*cscale} m=1
Cw2 xb vss {cwire*cscale} m=1
Cw3 k1 vss {cwire*cscale} m=1
Cw4 k2 vss {cwire*cscale} m=1
Cw5 q vss {cwire*cscale} m=1
Nnk k2 xb vss vss nmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 1 )} adej={( 1 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)}
Nnkg x gb k2 vss nmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 0 )} adej={( 1 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)}
Nnq q xb vss vss nmos_lvt l=20n nfin=4 asej={( 4 *27n-20n)*17n*(1+ 1 )} adej={( 4 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 4 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 4 *27n-20n)}
Nnx xb x vss vss nmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Npk k1 xb vdd vdd pmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 1 )} adej={( 1 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)}
Npkg x g k1 vdd pmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 0 )} adej={( 1 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)}
Npq q xb vdd vdd pmos_lvt l=20n nfin=4 asej={( 4 *27n-20n)*17n*(1+ 1 )} adej={( 4 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 4 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 4 *27n-20n)}
Npx xb x vdd vdd pmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Ntn x g d vss nmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Ntp x gb d vdd pmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
.ends
