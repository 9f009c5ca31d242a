Summing-node coupling in the first core layout
==============================================

The first drawing of the stage-1 core placed each metal4 trunk at the median of its net's pins and moved it aside by one pitch when it collided with another. The trunk of dn2, a DAC driver that swings the full supply in phi2, landed beside the xp trunk and ran along it. Extraction gave 3.4 fF from dn2 to xp and none from any driver to xn, and the other clocks reached the two summing nodes unequally (phi1e 6.1 fF on xp against 4.8 fF on xn). In the core bench at tt and -40 C the extracted core's residues were +0.572 and -0.554 V, a differential offset of about 9 mV.

The layout script now keeps every other trunk 3 um clear of the xp and xn trunks, and gives the summing nodes the lowest tracks of each channel with an empty track between them and the other nets. Driver coupling to xp or xn fell below 0.7 fF, phi1e to 1.5 and 1.3 fF, and the total wiring capacitance of xp and xn to 90 and 91 fF. The ss run at 85 C then gives residues of +0.561 and -0.560 V.
