.subckt div4_tspc1 ck rel hold preset_n q vdd vss
*.PININFO ck:I rel:I hold:I preset_n:I q:O vdd:B vss:B
Cw1 q vss {cwire*cscale} m=1
Cw2 node1 vss {cwire*cscale} m=1
Cw3 node2 vss {cwire*cscale} m=1
Cw4 stack1 vss {cwire*cscale} m=1
Cw5 stack2 vss {cwire*cscale} m=1
Cw6 stack3 vss {cwire*cscale} m=1
Cw7 stack4 vss {cwire*cscale} m=1
Cw8 stack5 vss {cwire*cscale} m=1
Nn1 node1 q vss vss nmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Nn2 node2 node1 stack2 vss nmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 0 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Nn3 stack2 ck vss vss nmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 2 *27n-20n)}
Nn4 q ck stack3 vss nmos_lvt l=20n nfin=3 asej={( 3 *27n-20n)*17n*(1+ 0 )} adej={( 3 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 3 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 3 *27n-20n)}
Nn5 stack3 node2 vss vss nmos_lvt l=20n nfin=3 asej={( 3 *27n-20n)*17n*(1+ 1 )} adej={( 3 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 3 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 3 *27n-20n)}
Nn6 q hold stack5 vss nmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 0 )} adej={( 1 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)}
Nn7 stack5 preset_n vss vss nmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 1 )} adej={( 1 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)}
Np1 stack1 q vdd vdd pmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 2 *27n-20n)}
Np2 node1 ck stack1 vdd pmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 0 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Np3 node2 ck vdd vdd pmos_lvt l=20n nfin=2 asej={( 2 *27n-20n)*17n*(1+ 1 )} adej={( 2 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 2 *27n-20n)}
Np4 q node2 vdd vdd pmos_lvt l=20n nfin=3 asej={( 3 *27n-20n)*17n*(1+ 1 )} adej={( 3 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 1 )+ 1 *( 3 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 3 *27n-20n)}
Np5 stack4 preset_n vdd vdd pmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 1 )} adej={( 1 *27n-20n)*17n*(1+ 0 )} psej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)} pdej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)}
Np6 q rel stack4 vdd pmos_lvt l=20n nfin=1 asej={( 1 *27n-20n)*17n*(1+ 0 )} adej={( 1 *27n-20n)*17n*(1+ 1 )} psej={34n*(1+ 0 )+ 0 *( 1 *27n-20n)} pdej={34n*(1+ 1 )+ 1 *( 1 *27n-20n)}
.ends
