# Ring stage input race

In the first ring at slow_hot the y node of a stage stopped near 0.5 V while it should have risen to the rail, and qb then sat between the rails for the whole slot. The input of the stage falls shortly after the clock edge that moves the token on, and the input stage pulled x up at once. The rising x switched off the stage-2 pull-up before y had finished rising.

The pull-up of x now runs through a pMOS gated by y, next to x. While y is high, x cannot rise whatever the input does, and x is released when y is pre-discharged in the second half of the slot. The same change removed a 2 ps systematic lead of path 0, because stage 0 takes its input from the feedback gate and saw its input fall later than the other stages.
