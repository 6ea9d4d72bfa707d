==============================================================================
biapa two-tone record: the model's OIP3 against the transistors
==============================================================================

1. Design
---------

The model of biapa (model/biapa_model.sv) is memoryless: its AM-AM and AM-PM
are fitted from single-tone transients at eight levels, and its OIP3 comes
from a two-tone run of the model alone. This record drives the transistor
chain itself with two tones at tt and compares its third-order intercept with
the model's.

2. Testbench
------------

benches/twotone.sp drives rfin with two tones at 2.39 and 2.41 GHz, each of
the same available power, in series behind 50 ohm, and loads rfout with
50 ohm. Both tones and both third-order products (2.37 and 2.43 GHz) lie on a
10 MHz grid, so the transient settles for 30 ns and is measured over one
whole 100 ns period. tcl/post_twotone.tcl takes the four phasors of v(rfout)
with rfmeas::fourier and the intercept with twotone::intercept, the proc that
the model bench uses, from the weaker tone and the stronger product. The
bench is the only bench of records/biapa_twotone.toml, a configuration
outside signoff/ that includes signoff/biapa.toml, so CI does not run it.

The record is made with the following command from the project's root.

.. code-block:: sh

   make twotone-record

The target first runs the model bench at tt
(``signoff sim signoff/biapa.toml model --corner tt``), which prints the
model's OIP3 and its tone level, 10 dB below the model's input compression
point. It then runs the transistor two-tone bench at the same tone level
(``signoff sim records/biapa_twotone.toml twotone --corner tt --at
tone_amp=...``, the tone's open-circuit amplitude), so that both runs see the
same drive.

3. Results
----------

Every figure below comes from ``make twotone-record`` on commit db2eb78 at tt
(1.80 V, 27 C), with both pairs extracted from their layouts (capacitance
only) and the other cells simulated from their schematics. The model's
figures are quoted from the model bench's command.log and the transistors'
from the twotone bench's post.log.

The figures of both runs are listed in the following table. Each tone was
-17.57 dBm available, 10 dB below the model's input compression point of
-7.57 dBm (the transistors' is -7.49 dBm).

============== ============== ============== ==============
Run            Tone out       IM3            OIP3
               (dBm)          (dBc)          (dBm)
============== ============== ============== ==============
Model          not printed    -43.81         23.75
Transistors    1.84           -40.46         22.07
============== ============== ============== ==============

The model's OIP3 lies 1.68 dB above the transistors', and its third-order
products 3.4 dB below. The transistors' OIP3 lies 10.96 dB above their OCP1dB
of 11.11 dBm (pcomp at tt and 2.400 GHz on the same commit,
doc/band_record.rst), and the model's 12.70 dB above its own, so both stay
above the 9 dB of the stretch row oip3 at tt. The model's OIP3 is therefore
optimistic by about 1.7 dB at tt. The model is fitted on single tones and
holds no memory, while the chain's bias and centre-tap networks can follow a
20 MHz envelope. Which of these sets the difference was not investigated.

Other corners and other tone spacings were not run.
