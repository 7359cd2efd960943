* thamax_splitter_res, feedback network of the splitter
.subckt thamax_splitter_res in vcm sumin sumref outp outn vss
xrin in sumin vss sky130_fd_pr__res_xhigh_po w=0.69 l=142.65 $ 450 kOhm, 460 kOhm with the 10 kOhm source
xrref vcm sumref vss sky130_fd_pr__res_xhigh_po w=0.69 l=145.82 $ 460 kOhm, matches Rin plus source
xrfn sumin outn vss sky130_fd_pr__res_xhigh_po w=0.69 l=291.64 $ 920 kOhm, gain of one a side
xrfp sumref outp vss sky130_fd_pr__res_xhigh_po w=0.69 l=291.64 $ 920 kOhm, gain of one a side
xcfn sumin outn sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 $ 0.78 pF, signal pole at 220 kHz, beta zero still below the DM crossover
xcfp sumref outp sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 $ 0.78 pF, as xcfn

* wire estimates
cw_sumin sumin vss 10f $ wire estimate
cw_sumref sumref vss 10f $ wire estimate
.ends thamax_splitter_res
