Sizing tables
=============

``make tables`` runs ngspice on the kit's typical cards and writes numpy tables to
build/tables. The cells' sizing comments refer to these tables.

.. list-table::
   :header-rows: 1

   * - Table
     - Content
   * - hv_nmos.npz, hv_pmos.npz
     - gm/ID, ID/W, Vdsat (2/(gm/ID)) and gds against Vgs at Vds = 1 V, W = 10 um, L = 0.5, 1,
       2, 4 and 8 um, mos_tt, 27 C
   * - npn13g2_vbe.npz
     - Vbe of one diode-connected instance against its current (1 nA to 10 uA) at -30, 27
       and 105 C, on the hbt_typ, hbt_bcs and hbt_wcs cards
   * - vbe_mismatch.npz
     - Vbe of 1 and of 8 parallel instances at 0.1 uA per instance, 27 C, hbt_typ_mismatch,
       seeds 1 to 30
   * - summary.txt
     - the figures below

Measured figures
----------------

From one run of ``make tables`` on this machine (schematic, typical cards):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Vbe sigma, 1 instance, 30 seeds
     - 2.66 mV
   * - Vbe sigma, 8 parallel instances, 30 seeds
     - 1.05 mV
   * - ratio of the two
     - 2.54 (sqrt(8) = 2.83; the 30-draw sample sigma itself spreads by about 13%)
   * - ngspice time of one operating point of the core, with start-up of ngspice
     - 0.21 s
   * - Vbe at 1 uA, one instance, hbt_typ, at -30, 27 and 105 C
     - 743.6, 665.3 and 552.2 mV
   * - Vbe at 1 uA, one instance, 27 C, hbt_bcs and hbt_wcs
     - 659.2 and 673.3 mV

A sigma of 2.66 mV is 0.103 of VT at 27 C, which confirms the card's 10% sigma of emitter
area per instance. Eight instances average it as sqrt(8) to within the sample spread, so the
instance count, not the drawn size, sets the Vbe matching.
