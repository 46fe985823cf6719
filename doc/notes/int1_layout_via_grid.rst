Lost Via1 on off-grid centres
=============================

In the first extraction of celda_int1, LVS found the wells of all PMOS open, although the body tab of each guard ring was drawn with a Via1 to its Metal2 stub. The tab was centred on a generator label, and the labels sit on half of the 5 nm grid. A 0.2 um via square drawn around such a centre was rounded to 0.195 um on one side, which holds no 0.19 um cut after Magic's 5 nm border, so the GDS had no Via1 there.

The script now snaps every via centre to the grid before it draws the square. LVS then matched.
