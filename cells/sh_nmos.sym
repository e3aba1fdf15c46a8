v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0 ad=0 ps=0 pd=0"
}
V {}
S {}
E {}
L 4 -20 0 -7.5 0 {}
L 4 -7.5 -15 -7.5 15 {}
L 4 0 -20 0 20 {}
L 4 0 -15 20 -15 {}
L 4 20 -30 20 -15 {}
L 4 0 15 20 15 {}
L 4 20 15 20 30 {}
L 4 0 0 20 0 {}
P 4 4 12 11 20 15 12 19 12 11 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} -4 -34 0 1 0.2 0.2 {}
T {w=@w l=@l ng=@ng} -4 20 0 1 0.15 0.15 {layer=13}
