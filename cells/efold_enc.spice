* efold_enc: XOR encoder, MSB gate, over-range clamp and output flip-flops
.subckt efold_enc t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn
+ d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcc vss

* T3 to L1, 0.2 mA per side for four gate inputs
xf3p vcc t3p s3p vss npn13G2 Nx=1
xf3n vcc t3n s3n vss npn13G2 Nx=1
xm3p s3p nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xm3n s3n nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* T2 to L1, 0.1 mA per side for one gate input
xf2p vcc t2p s2p vss npn13G2 Nx=1
xf2n vcc t2n s2n vss npn13G2 Nx=1
xm2p s2p nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xm2n s2n nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* d to L1, 0.1 mA per side
xfdp vcc dp sdp vss npn13G2 Nx=1
xfdn vcc dn sdn vss npn13G2 Nx=1
xmdp sdp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmdn sdn nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* binary bits
xb1 t1p t1n s3p s3n b1p b1n nb vcc vss efold_xor
xb02 t0p t0n s2p s2n x02p x02n nb vcc vss efold_xor
xfbp vcc b1p sb1p vss npn13G2 Nx=1
xfbn vcc b1n sb1n vss npn13G2 Nx=1
xmbp sb1p nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmbn sb1n nb vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xb0 x02p x02n sb1p sb1n b0p b0n nb vcc vss efold_xor

* MSB gate, e = (not T3 + c) d
* The OR is an AND of not c and T3 with its output swapped.
xu cn cp s3p s3n un up nb vcc vss efold_and
xe up un sdp sdn ep en nb vcc vss efold_and

* over-range, hi = g (not T3) and lo = (not h) T3
xhi gp gn s3n s3p hip hin nb vcc vss efold_and
xlo hn hp s3p s3n lop lon nb vcc vss efold_and

* hi and lo to L1, 0.2 mA per side for five and four gate inputs
xfhp vcc hip shp vss npn13G2 Nx=1
xfhn vcc hin shn vss npn13G2 Nx=1
xmhp shp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmhn shn nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xflp vcc lop slp vss npn13G2 Nx=1
xfln vcc lon sln vss npn13G2 Nx=1
xmlp slp nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
xmln sln nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* OTR = hi + lo
xotr lon lop shn shp kon kop nb vcc vss efold_and

* clamp, bit = (bit and not lo) or hi
xc3 ep en sln slp w3p w3n nb vcc vss efold_and
xk3 w3n w3p shn shp k3n k3p nb vcc vss efold_and
xc2 t3p t3n sln slp w2p w2n nb vcc vss efold_and
xk2 w2n w2p shn shp k2n k2p nb vcc vss efold_and
xc1 b1p b1n sln slp w1p w1n nb vcc vss efold_and
xk1 w1n w1p shn shp k1n k1p nb vcc vss efold_and
xc0 b0p b0n sln slp w0p w0n nb vcc vss efold_and
xk0 w0n w0p shn shp k0n k0p nb vcc vss efold_and

* output flip-flops, masters load while ofp is high
xl3m k3p k3n ofp ofn q3p q3n nb vcc vss efold_latch
xl3s q3p q3n ofn ofp d3p d3n nb vcc vss efold_latch
xl2m k2p k2n ofp ofn q2p q2n nb vcc vss efold_latch
xl2s q2p q2n ofn ofp d2p d2n nb vcc vss efold_latch
xl1m k1p k1n ofp ofn q1p q1n nb vcc vss efold_latch
xl1s q1p q1n ofn ofp d1p d1n nb vcc vss efold_latch
xl0m k0p k0n ofp ofn q0p q0n nb vcc vss efold_latch
xl0s q0p q0n ofn ofp d0p d0n nb vcc vss efold_latch
xlom kop kon ofp ofn qop qon nb vcc vss efold_latch
xlos qop qon ofn ofp otrp otrn nb vcc vss efold_latch
.ends efold_enc
