# Write pulse chain too slow

The first write pulse delay in control used three inverters with 2 um channels, each loaded by two 2 x 2 um gate capacitors. In a scratch transient of control alone at tt, 1.8 V and 27 C, the first stage had not finished switching 10 ns after the falling clock, so the pulse could not end before the next rising edge.

The stage delay of that chain was about 4 ns at tt and beyond 10 ns at ss, from the small current of a 0.42/2 um device into about 70 fF.

We shortened the channels to 1 um, cut the load capacitors to 1 x 1 um and used four stages. The same scratch bench then gave a WWLEN pulse of 3.1 ns at fs, 4.0 ns at tt, 3.4 ns at ff, 6.5 ns at sf and 7.3 ns at ss, ending at least 2 ns before the next rising edge at every corner.
