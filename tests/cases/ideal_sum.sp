* desired loss of an ideal commutator through the sum frequency: switches of 5 ohm, an ideal
* 8 uH inductor across the baseband with a capacitor from each node to ground, and the 450 ohm
* source beside a 450 ohm mixer, so the port is 225 ohm. The clocks stay low for the first
* window, then cross at 1.35 V, the switches' threshold, so that the commutation is a square wave.
.param cbb=0.2p
Vsp sp 0 dc 0 sin(0 0.5 434e6)
Vsn sn 0 dc 0 sin(0 -0.5 434e6)
Rsp sp rfp 225
Rsn sn rfn 225
Rmix rfp rfn 450
S1 rfp bbp clkp 0 sw
S2 rfn bbn clkp 0 sw
S3 rfp bbn clkn 0 sw
S4 rfn bbp clkn 0 sw
L1 bbp bbn 8u
C1 bbp 0 {cbb}
C2 bbn 0 {cbb}
R1 bbp 0 1e6
R2 bbn 0 1e6
Vclkp clkp 0 pulse(0 1.8 {520n+0.5*2.10970464e-09/2-15p} 60p 60p {2.10970464e-09/2-30p} 2.10970464e-09)
Vclkn clkn 0 pulse(0 1.8 {520n+1.5*2.10970464e-09/2-15p} 60p 60p {2.10970464e-09/2-30p} 2.10970464e-09)
.model sw sw vt=1.35 vh=0 ron=5 roff=1e9
.control
foreach c 0.2p 1p
  alterparam cbb = $c
  reset
  tran 5p 1.52u 0 10p
  let port = v(rfp)-v(rfn)
  let pc = port*cos(2*pi*434e6*time)
  let ps = port*sin(2*pi*434e6*time)
  meas tran offc integ pc from=20n to=520n
  meas tran offs integ ps from=20n to=520n
  meas tran onc integ pc from=1.02u to=1.52u
  meas tran ons integ ps from=1.02u to=1.52u
  let loss = 20*log10(sqrt(offc^2+offs^2)/sqrt(onc^2+ons^2))
  echo cbb $c loss_db $&loss
end
.endc
.end
