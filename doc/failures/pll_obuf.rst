Output buffer design failures
=============================

These are the problems met while sizing ``pll_obuf``, with the cause and the
fix that went into the schematic.

Model bin error at ff
---------------------

A 5.6 um NMOS drawn as two fingers stopped the ff transient with a fatal
BSIM4 parameter check in ``nshort_model.16``. A direct check of finger splits
at L = 0.15 um found the same error for 6 um in two or three fingers, at ff
and at ff, 1.71 V, 125 C (the three-finger split also at tt), while 8 um in
four fingers and 18 um in four fingers run at every corner. The third stage
NMOS is now a single 6 um finger. Any new finger split should be run at all
five corners before it is used.

Rise time at the limit
----------------------

The first taper (PMOS twice the NMOS, last stage 16/32 um) gave a 60 ps rise
at tt and 77 ps at ss into 200 fF, with the fall 16 ps faster. The PMOS went
to 2.6 times the NMOS in every stage and the last NMOS to 18 um. The rise is
now 45 ps at tt and 58 ps at ss, for 0.13 mW more supply power.
