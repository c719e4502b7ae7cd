v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist xfmr_ct lp=@lp ls=@ls k=@k"
template="name=T1
spiceprefix=X
lp=100p
ls=100p
k=0.7"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 20 -30 20 30 {}
L 4 -40 -30 -20 -30 {}
L 4 -40 30 -20 30 {}
L 4 -40 0 -20 0 {}
L 4 20 -30 40 -30 {}
L 4 20 30 40 30 {}
L 4 20 0 40 0 {}
L 4 -5 -30 -5 30 {}
L 4 5 -30 5 30 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=p1 dir=inout}
B 5 -42.5 27.5 -37.5 32.5 {name=p2 dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=pct dir=inout}
B 5 37.5 -32.5 42.5 -27.5 {name=s1 dir=inout}
B 5 37.5 27.5 42.5 32.5 {name=s2 dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=sct dir=inout}
T {@name} 25 -50 0 0 0.2 0.2 {}
T {lp=@lp ls=@ls k=@k} -40 40 0 0 0.15 0.15 {}
