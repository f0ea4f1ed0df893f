* ------------------------------------------------------------------
* ps_bias.spice   reference mirrors and gate bias with enable
* ------------------------------------------------------------------
.subckt ps_bias ibias en vb1 vb3 vtail vdd vss


* ------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------
xinvp   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xinvn   enb    en     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Reference input and NMOS cascode gate
* ------------------------------------------------------------------
xrcasn  vdd    vcasn  vss  sky130_fd_pr__res_high_po  w=0.35 l=200
xdcasn  vcasn  vcasn  nsrc   vss  sky130_fd_pr__nfet_01v8  l=7 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xcref   ibias  vcasn  dref   vss  sky130_fd_pr__nfet_01v8  l=0.5 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xdref   dref   ibias  nsrc   vss  sky130_fd_pr__nfet_01v8  l=2 w=32 nf=4
+ ad={2*8*0.29} as={3*8*0.29} pd={2*2*(8+0.29)} ps={2*3*(8+0.29)}
xsw     nsrc   en     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=120 nf=4
+ ad={2*30*0.29} as={3*30*0.29} pd={2*2*(30+0.29)} ps={2*3*(30+0.29)}

* ------------------------------------------------------------------
* Tail-chain PMOS diode, 50 uA units
* ------------------------------------------------------------------
* L 2.2 um and four times the former area, so the tails' sigma halves
xcsink  pgate  vcasn  dsink  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xsink   dsink  ibias  nsrc   vss  sky130_fd_pr__nfet_01v8  l=2 w=32 nf=4
+ ad={2*8*0.29} as={3*8*0.29} pd={2*2*(8+0.29)} ps={2*3*(8+0.29)}
xpdio   dpdio  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  l=2.2 w=48 nf=12
+ ad={6*4*0.29} as={7*4*0.29} pd={2*6*(4+0.29)} ps={2*7*(4+0.29)}
xpcdio  pgate  vcasp  dpdio  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=40 nf=10
+ ad={5*4*0.29} as={6*4*0.29} pd={2*5*(4+0.29)} ps={2*6*(4+0.29)}
xpoff   pgate  en     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ------------------------------------------------------------------
* VB-side PMOS diode
* ------------------------------------------------------------------
xcsinkvb pgatevb vcasn  dsinkvb vss  sky130_fd_pr__nfet_01v8  l=0.5 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xsinkvb dsinkvb ibias  nsrc   vss  sky130_fd_pr__nfet_01v8  l=1 w=16 nf=2
+ ad={1*8*0.29} as={2*8*0.29} pd={2*1*(8+0.29)} ps={2*2*(8+0.29)}
xpdiovb dpdiovb pgatevb vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=5.6 nf=2
+ ad={1*2.8*0.29} as={2*2.8*0.29} pd={2*1*(2.8+0.29)} ps={2*2*(2.8+0.29)}
xpcdiovb pgatevb vcaspvb dpdiovb vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=33.6 nf=8
+ ad={4*4.2*0.29} as={5*4.2*0.29} pd={2*4*(4.2+0.29)} ps={2*5*(4.2+0.29)}
xpoffvb pgatevb en     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xncaspvb vcaspvb ibias  vss    vss  sky130_fd_pr__nfet_01v8  l=2 w=3.2 nf=1
+ ad={3.2*0.29} as={3.2*0.29} pd={2*(3.2+0.29)} ps={2*(3.2+0.29)}
xscaspvb scaspvb enb    vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xdcaspvb vcaspvb vcaspvb scaspvb vdd  sky130_fd_pr__pfet_01v8  l=4.5 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xgcaspvb vcaspvb enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------
xncasp  vcasp  ibias  vss    vss  sky130_fd_pr__nfet_01v8  l=2 w=3.2 nf=1
+ ad={3.2*0.29} as={3.2*0.29} pd={2*(3.2+0.29)} ps={2*(3.2+0.29)}
xscasp  scasp  enb    vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xdcasp  vcasp  vcasp  scasp  vdd  sky130_fd_pr__pfet_01v8  l=4 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xgcasp  vcasp  enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Tail gate
* ------------------------------------------------------------------
* Tails and their unit at L 1 um: 1200 um tails on a 20 um unit at 50 uA
xptail  dptail pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  l=2.2 w=123 nf=30
+ ad={15*4.1*0.29} as={16*4.1*0.29} pd={2*15*(4.1+0.29)} ps={2*16*(4.1+0.29)}
xpctail vtail  vcasp  dptail vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=100 nf=25
+ ad={12*4*0.29} as={13*4*0.29} pd={2*12*(4+0.29)} ps={2*13*(4+0.29)}
xrtail  vtail  vb1    stail  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xdtail  stail  vtail  vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=20 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={2*3*(5+0.29)}
xbtail  vtail  vtail  stail  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xgtail  vtail  enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xgstail stail  enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Drain tracking sink
* ------------------------------------------------------------------
xrdrn   vdd    ndrn   vss  sky130_fd_pr__res_high_po  w=0.35 l=700
xddrn   ndrn   ndrn   nsrc   vss  sky130_fd_pr__nfet_01v8  l=2 w=0.5 nf=1
+ ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xsdrn   vtail  ndrn   vss    vss  sky130_fd_pr__nfet_01v8  l=4 w=0.42 nf=1
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ------------------------------------------------------------------
* Knee gate, 12 uA
* ------------------------------------------------------------------
xpknee  dpknee pgatevb vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=5.6 nf=2
+ ad={1*2.8*0.29} as={2*2.8*0.29} pd={2*1*(2.8+0.29)} ps={2*2*(2.8+0.29)}
xpcknee vknee  vcaspvb dpknee vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=33.6 nf=8
+ ad={4*4.2*0.29} as={5*4.2*0.29} pd={2*4*(4.2+0.29)} ps={2*5*(4.2+0.29)}
xdknee  vknee  vknee  vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=5 nf=1
+ ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
xgknee  vknee  enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Gate bias VB1 and VB3, 30 uA branches
* ------------------------------------------------------------------
xpvb1   dpvb1  pgatevb vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=14 nf=5
+ ad={2*2.8*0.29} as={3*2.8*0.29} pd={2*2*(2.8+0.29)} ps={2*3*(2.8+0.29)}
xpcvb1  vb1    vcaspvb dpvb1  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=84 nf=21
+ ad={10*4*0.29} as={11*4*0.29} pd={2*10*(4+0.29)} ps={2*11*(4+0.29)}
xdvb1   vb1    vb1    svb1   vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrvb1   svb1   kvb1   vss  sky130_fd_pr__res_high_po  w=1 l=24.6
xkvb1   kvb1   vknee  vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=25 nf=5
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={2*3*(5+0.29)}
xgvb1   vb1    enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xpvb3   dpvb3  pgatevb vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=14 nf=5
+ ad={2*2.8*0.29} as={3*2.8*0.29} pd={2*2*(2.8+0.29)} ps={2*3*(2.8+0.29)}
xpcvb3  vb3    vcaspvb dpvb3  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=84 nf=21
+ ad={10*4*0.29} as={11*4*0.29} pd={2*10*(4+0.29)} ps={2*11*(4+0.29)}
xdvb3   vb3    vb3    svb3   vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrvb3   svb3   kvb3   vss  sky130_fd_pr__res_high_po  w=1 l=28.3
xkvb3   kvb3   vknee  vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=25 nf=5
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={2*3*(5+0.29)}
xgvb3   vb3    enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Enable kick
* ------------------------------------------------------------------
* An RC delay and gates make a short pulse at EN rising. During it, boost copies of the tail, knee and VB branches charge the tail
* gates, Cin and Cc3, which the 30 uA branches alone would take over
* 100 ns to charge (design review of the margin changes, W2 and W3).
xrkick  en     wdel   vss  sky130_fd_pr__res_high_po  w=0.35 l=270
xckick  wdel   vss  sky130_fd_pr__cap_mim_m3_1  w=14 l=14
xdinvp  wdelb  wdel   vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xdinvn  wdelb  wdel   vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.5 nf=1
+ ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xnandp1 kickb  en     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnandp2 kickb  wdelb  vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnandn1 kickb  en     nand   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnandn2 nand   wdelb  vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xkinvp  kick   kickb  vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xkinvn  kick   kickb  vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrhold  kick   khold  vss  sky130_fd_pr__res_high_po  w=0.35 l=20
xchold  khold  vss  sky130_fd_pr__cap_mim_m3_1  w=4 l=4
xnorp1  norm   kick   vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xnorp2  kickdb khold  norm   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xnorn1  kickdb kick   vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.5 nf=1
+ ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xnorn2  kickdb khold  vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.5 nf=1
+ ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xhinvp  kickd  kickdb vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xhinvn  kickd  kickdb vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xkcasp  vcasp  kick   vss    vss  sky130_fd_pr__nfet_01v8  l=4 w=0.5 nf=1
+ ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xswka   pgatevbk kickd  dsinkka vss  sky130_fd_pr__nfet_01v8  l=0.15 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*1*(4+0.29)} ps={2*2*(4+0.29)}
xsinkka dsinkka ibias  nsrc   vss  sky130_fd_pr__nfet_01v8  l=1 w=172.48 nf=22
+ ad={11*7.84*0.29} as={12*7.84*0.29} pd={2*11*(7.84+0.29)} ps={2*12*(7.84+0.29)}
xsinkkb pgatevbk ibias  nsrckb vss  sky130_fd_pr__nfet_01v8  l=1 w=78.4 nf=10
+ ad={5*7.84*0.29} as={6*7.84*0.29} pd={2*5*(7.84+0.29)} ps={2*6*(7.84+0.29)}
xswkb   nsrckb kickd  vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=16 nf=2
+ ad={1*8*0.29} as={2*8*0.29} pd={2*1*(8+0.29)} ps={2*2*(8+0.29)}
xpdiovbk pgatevbk pgatevbk vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=81.54 nf=32
+ ad={16*2.54813*0.29} as={17*2.54813*0.29} pd={2*16*(2.54813+0.29)} ps={2*17*(2.54813+0.29)}
xpoffk  pgatevbk kickd  vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xtpgkn  pgatevb kick   pgatevbk vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xtpgkp  pgatevb kickb  pgatevbk vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=8 nf=1
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xpkneek vkneek pgatevbk vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=109.2 nf=40
+ ad={20*2.73*0.29} as={21*2.73*0.29} pd={2*20*(2.73+0.29)} ps={2*21*(2.73+0.29)}
xdkneek vkneek vkneek vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=100 nf=20
+ ad={10*5*0.29} as={11*5*0.29} pd={2*10*(5+0.29)} ps={2*11*(5+0.29)}
xgkneek vkneek kickdb vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=20 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={2*3*(5+0.29)}
xtkneekn vknee  kick   vkneek vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xtkneekp vknee  kickb  vkneek vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=8 nf=1
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xpvb1k  vb1k   pgatevbk vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=273 nf=100
+ ad={50*2.73*0.29} as={51*2.73*0.29} pd={2*50*(2.73+0.29)} ps={2*51*(2.73+0.29)}
xdvb1k  vb1k   vb1k   svb1k  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=80 nf=20
+ ad={10*4*0.29} as={11*4*0.29} pd={2*10*(4+0.29)} ps={2*11*(4+0.29)}
xrvb1k  svb1k  kvb1k  vss  sky130_fd_pr__res_high_po  w=20 l=24.6
xkvb1k  kvb1k  vkneek vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=500 nf=100
+ ad={50*5*0.29} as={51*5*0.29} pd={2*50*(5+0.29)} ps={2*51*(5+0.29)}
xtvb1kn vb1    kick   vb1k   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=24 nf=1
+ ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}
xtvb1kp vb1    kickb  vb1k   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=48 nf=1
+ ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
xpvb3k  vb3k   pgatevbk vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=614.25 nf=225
+ ad={112*2.73*0.29} as={113*2.73*0.29} pd={2*112*(2.73+0.29)} ps={2*113*(2.73+0.29)}
xdvb3k  vb3k   vb3k   svb3k  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=180 nf=45
+ ad={22*4*0.29} as={23*4*0.29} pd={2*22*(4+0.29)} ps={2*23*(4+0.29)}
xrvb3k  svb3k  kvb3k  vss  sky130_fd_pr__res_high_po  w=45 l=28.3
xkvb3k  kvb3k  vkneek vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=1125 nf=225
+ ad={112*5*0.29} as={113*5*0.29} pd={2*112*(5+0.29)} ps={2*113*(5+0.29)}
xtvb3kn vb3    kick   vb3k   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=24 nf=1
+ ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}
xtvb3kp vb3    kickb  vb3k   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=48 nf=1
+ ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
xptailk vtailk pgatevbk vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=160 nf=80
+ ad={40*2*0.29} as={41*2*0.29} pd={2*40*(2+0.29)} ps={2*41*(2+0.29)}
xdtailk vtailk vtailk vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=160 nf=32
+ ad={16*5*0.29} as={17*5*0.29} pd={2*16*(5+0.29)} ps={2*17*(5+0.29)}
xgtailk vtailk kickdb vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xttailkn vtail  kick   vtailk vss  sky130_fd_pr__nfet_01v8  l=0.15 w=40 nf=1
+ ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xttailkp vtail  kickb  vtailk vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=80 nf=1
+ ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}

.ends ps_bias
