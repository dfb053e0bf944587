# Replica write drivers lost to the replica cells

With the second replica cell added (see `code0-passes.md`), the replica fixture at tt_1v80_27C showed
no activity at all: WBLR stayed high with TGL low. The replica cells' access devices are always on,
so the minimum inverters that drive WBLR and WBLBR fought two cells' storage inverters and lost.

Fix: both drivers are 0.84/1.68, as strong as a data write driver for the load of two cells.
