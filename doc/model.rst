Behavioural model
=================

The real-number SystemVerilog model of the upconverter is not built yet. Its rows
(model_image, model_lo_leak, model_agreement, the model stretch rows and the output power
spread goal) stand in the pending list of the sign-off configuration. This page fixes how
the model will take its parameters, so that its comparison with the transistors stays
independent.

The model computes the output as the combiner equations do. Each Z node carries
h3·v_BB + b·LO plus its offset, each type-B side squares and sums its four Z nodes with
g1, the RF tank and the buffer scale the difference, and the QVCO gives the LO with its
quadrature error. Under mismatch each sample adds its own combiner gain and offset.

Parameter sources
-----------------

Every parameter comes from a block bench run at the same corner as the comparison:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block bench
   * - h3, h4, g1 and the product term
     - coredc (DC sweep of the core with its bias)
   * - LO transimpedance to Z, magnitude and phase
     - lotoz (AC from each LO node to its Z node)
   * - LO drive current and QVCO quadrature error
     - qvco (QVCO with its LO driver load)
   * - RF tank impedance at the USB for the chosen band
     - rftank (AC of the tank with the core, RF amplifier and buffer)
   * - Buffer gain into 100 ohm
     - buf
   * - Offsets and gain errors under mismatch
     - a short DC mismatch bench of bbin, core and bias, one run a sample

The whole-circuit output of the top bench is used only for the comparison of USB power
(model_agreement). It is never used to fit a model parameter, since a fit there would
absorb an error in h3 or in the tank gain and make the agreement automatic.
