v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist @model l=20n nfin=@nfin asej=\{( @nfin *27n-20n)*17n*(1+ @se )\} adej=\{( @nfin *27n-20n)*17n*(1+ @de )\} psej=\{34n*(1+ @se )+ @se *( @nfin *27n-20n)\} pdej=\{34n*(1+ @de )+ @de *( @nfin *27n-20n)\}"
template="name=N1 model=pmos_lvt nfin=1 se=1 de=1"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -12 0 {}
L 4 10 0 20 0 {}
L 4 10 0 15 -5 {}
L 4 10 0 15 5 {}
A 4 -8.5 0 3.5 0 360 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@model nfin=@nfin} 25 8 0 0 0.15 0.15 {}
