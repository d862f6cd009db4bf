# Via2 spacing on narrow fingers

The first replica core layout failed DRC with eight V2.b errors (Via2 space under 0.22 um). Every terminal of a finger is led on Metal2 to its net's Metal3 track, and each lead landed its own Via2 on the track. A dummy of the 1 um wide NMOS fingers ties source, drain and gate to vss, so its source lead at 0.25 um and its drain lead at 0.75 um fall beside the substrate strip lead at 0.5 um. The three cuts were then 0.06 um apart on the vss track. The mirror passed because its narrowest finger is 2.5 um wide.

The track wiring in layout/devices.py now sorts the leads of each net by height. A lead that comes within 0.45 um of the last cut on its track is joined to that cut by a Metal2 strip along the track and gets no cut of its own. The replica core then passed the kit's DRC deck, and the mirror layout still passed DRC and LVS.
