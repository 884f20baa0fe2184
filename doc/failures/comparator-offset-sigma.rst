Comparator offset sigma above its target
========================================

The input-referred offset of the comparator was measured by the binary search in the
comparator testbench (eight steps over plus and minus 32 mV, differential read on the
held bus and the tap) with ``mos_tt_mismatch`` and seeds 1 to 16 at tt. With the input
pair at 1.4 um by 0.5 um the sigma was 10.0 mV over 16 seeds, against at most 7.5 mV.
A pair of 2 um by 0.5 um with a wider tail and cross-coupled pair gave 9.0 mV over
10 seeds and 64 fJ a decision, and longer cross-coupled devices (0.2 um) gave 8.9 mV,
so the pair area alone does not set it. An earlier prototype with a 2.4 um by 0.4 um
pair and the NAND latch gave 4.7 mV over 12 seeds on a different testbench, which is
not yet explained. The cause is open and no fix is in the design yet.
