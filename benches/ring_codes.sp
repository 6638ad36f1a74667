* ring code lines, coarse and fine
* ---------------------------------------------------------------------------
* ring_codes.sp  coarse and fine code-line sources of the ring
* ---------------------------------------------------------------------------
* The including bench sets vdd, coarse, nfine and rline.

* coarse code lines
vc6 c6in 0 {vdd*(floor(coarse/64) - 2*floor(coarse/128))}
rc6 c6in coarse6 {rline}
vc5 c5in 0 {vdd*(floor(coarse/32) - 2*floor(coarse/64))}
rc5 c5in coarse5 {rline}
vc4 c4in 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
rc4 c4in coarse4 {rline}
vc3 c3in 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
rc3 c3in coarse3 {rline}
vc2 c2in 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
rc2 c2in coarse2 {rline}
vc1 c1in 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
rc1 c1in coarse1 {rline}
vc0 c0in 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
rc0 c0in coarse0 {rline}

* fine code lines, thermometer from fine0
vf0 f0in 0 {nfine > 0 ? vdd : 0}
rf0 f0in fine0 {rline}
vf1 f1in 0 {nfine > 1 ? vdd : 0}
rf1 f1in fine1 {rline}
vf2 f2in 0 {nfine > 2 ? vdd : 0}
rf2 f2in fine2 {rline}
vf3 f3in 0 {nfine > 3 ? vdd : 0}
rf3 f3in fine3 {rline}
vf4 f4in 0 {nfine > 4 ? vdd : 0}
rf4 f4in fine4 {rline}
vf5 f5in 0 {nfine > 5 ? vdd : 0}
rf5 f5in fine5 {rline}
vf6 f6in 0 {nfine > 6 ? vdd : 0}
rf6 f6in fine6 {rline}
vf7 f7in 0 {nfine > 7 ? vdd : 0}
rf7 f7in fine7 {rline}
vf8 f8in 0 {nfine > 8 ? vdd : 0}
rf8 f8in fine8 {rline}
vf9 f9in 0 {nfine > 9 ? vdd : 0}
rf9 f9in fine9 {rline}
vf10 f10in 0 {nfine > 10 ? vdd : 0}
rf10 f10in fine10 {rline}
vf11 f11in 0 {nfine > 11 ? vdd : 0}
rf11 f11in fine11 {rline}
vf12 f12in 0 {nfine > 12 ? vdd : 0}
rf12 f12in fine12 {rline}
vf13 f13in 0 {nfine > 13 ? vdd : 0}
rf13 f13in fine13 {rline}
vf14 f14in 0 {nfine > 14 ? vdd : 0}
rf14 f14in fine14 {rline}
vf15 f15in 0 {nfine > 15 ? vdd : 0}
rf15 f15in fine15 {rline}
vf16 f16in 0 {nfine > 16 ? vdd : 0}
rf16 f16in fine16 {rline}
vf17 f17in 0 {nfine > 17 ? vdd : 0}
rf17 f17in fine17 {rline}
vf18 f18in 0 {nfine > 18 ? vdd : 0}
rf18 f18in fine18 {rline}
vf19 f19in 0 {nfine > 19 ? vdd : 0}
rf19 f19in fine19 {rline}
vf20 f20in 0 {nfine > 20 ? vdd : 0}
rf20 f20in fine20 {rline}
vf21 f21in 0 {nfine > 21 ? vdd : 0}
rf21 f21in fine21 {rline}
vf22 f22in 0 {nfine > 22 ? vdd : 0}
rf22 f22in fine22 {rline}
vf23 f23in 0 {nfine > 23 ? vdd : 0}
rf23 f23in fine23 {rline}
vf24 f24in 0 {nfine > 24 ? vdd : 0}
rf24 f24in fine24 {rline}
vf25 f25in 0 {nfine > 25 ? vdd : 0}
rf25 f25in fine25 {rline}
vf26 f26in 0 {nfine > 26 ? vdd : 0}
rf26 f26in fine26 {rline}
vf27 f27in 0 {nfine > 27 ? vdd : 0}
rf27 f27in fine27 {rline}
vf28 f28in 0 {nfine > 28 ? vdd : 0}
rf28 f28in fine28 {rline}
vf29 f29in 0 {nfine > 29 ? vdd : 0}
rf29 f29in fine29 {rline}
vf30 f30in 0 {nfine > 30 ? vdd : 0}
rf30 f30in fine30 {rline}
vf31 f31in 0 {nfine > 31 ? vdd : 0}
rf31 f31in fine31 {rline}
vf32 f32in 0 {nfine > 32 ? vdd : 0}
rf32 f32in fine32 {rline}
vf33 f33in 0 {nfine > 33 ? vdd : 0}
rf33 f33in fine33 {rline}
vf34 f34in 0 {nfine > 34 ? vdd : 0}
rf34 f34in fine34 {rline}
vf35 f35in 0 {nfine > 35 ? vdd : 0}
rf35 f35in fine35 {rline}
vf36 f36in 0 {nfine > 36 ? vdd : 0}
rf36 f36in fine36 {rline}
vf37 f37in 0 {nfine > 37 ? vdd : 0}
rf37 f37in fine37 {rline}
vf38 f38in 0 {nfine > 38 ? vdd : 0}
rf38 f38in fine38 {rline}
vf39 f39in 0 {nfine > 39 ? vdd : 0}
rf39 f39in fine39 {rline}
vf40 f40in 0 {nfine > 40 ? vdd : 0}
rf40 f40in fine40 {rline}
vf41 f41in 0 {nfine > 41 ? vdd : 0}
rf41 f41in fine41 {rline}
vf42 f42in 0 {nfine > 42 ? vdd : 0}
rf42 f42in fine42 {rline}
vf43 f43in 0 {nfine > 43 ? vdd : 0}
rf43 f43in fine43 {rline}
vf44 f44in 0 {nfine > 44 ? vdd : 0}
rf44 f44in fine44 {rline}
vf45 f45in 0 {nfine > 45 ? vdd : 0}
rf45 f45in fine45 {rline}
vf46 f46in 0 {nfine > 46 ? vdd : 0}
rf46 f46in fine46 {rline}
vf47 f47in 0 {nfine > 47 ? vdd : 0}
rf47 f47in fine47 {rline}
vf48 f48in 0 {nfine > 48 ? vdd : 0}
rf48 f48in fine48 {rline}
vf49 f49in 0 {nfine > 49 ? vdd : 0}
rf49 f49in fine49 {rline}
vf50 f50in 0 {nfine > 50 ? vdd : 0}
rf50 f50in fine50 {rline}
vf51 f51in 0 {nfine > 51 ? vdd : 0}
rf51 f51in fine51 {rline}
vf52 f52in 0 {nfine > 52 ? vdd : 0}
rf52 f52in fine52 {rline}
vf53 f53in 0 {nfine > 53 ? vdd : 0}
rf53 f53in fine53 {rline}
vf54 f54in 0 {nfine > 54 ? vdd : 0}
rf54 f54in fine54 {rline}
vf55 f55in 0 {nfine > 55 ? vdd : 0}
rf55 f55in fine55 {rline}
vf56 f56in 0 {nfine > 56 ? vdd : 0}
rf56 f56in fine56 {rline}
vf57 f57in 0 {nfine > 57 ? vdd : 0}
rf57 f57in fine57 {rline}
vf58 f58in 0 {nfine > 58 ? vdd : 0}
rf58 f58in fine58 {rline}
vf59 f59in 0 {nfine > 59 ? vdd : 0}
rf59 f59in fine59 {rline}
vf60 f60in 0 {nfine > 60 ? vdd : 0}
rf60 f60in fine60 {rline}
vf61 f61in 0 {nfine > 61 ? vdd : 0}
rf61 f61in fine61 {rline}
vf62 f62in 0 {nfine > 62 ? vdd : 0}
rf62 f62in fine62 {rline}
vf63 f63in 0 {nfine > 63 ? vdd : 0}
rf63 f63in fine63 {rline}
