* ==========================================================================
* amp_network.spice     amplify network around the amplifier, both sides
* ==========================================================================
* One 250 fF unit flips from each output to the summing node of the other
* input, three units go to the DAC reference, and each summing node carries
* its 110 fF parasitic. sump feeds inn and sumn feeds inp.

* flip units, bottom plate at the output
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* DAC units
xcdp sump vref sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 m=3
xcdn sumn vref sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 m=3

* wire-load estimates: summing nodes and flip bottom plates
cpp  sump 0 110f
cpn  sumn 0 110f
cbfp outp 0 12.5f
cbfn outn 0 12.5f
