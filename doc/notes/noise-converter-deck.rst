Noise budget converter deck
===========================

The first converter deck of the noise budget stopped at slow with
``doAnalyses: Too many iterations without convergence`` in its first
``.noise`` run, although the ``op`` before it had converged.

Cause: the deck held two copies of vctl, one on the bias block and one on
voltage sources that ``alter`` set to the bias block's nbias and vmid after
the ``op``. The operating point of the altered copy was not found without
source stepping. The input sources also had no AC value, which ``.noise``
needs for its input-referred output.

Fix: the two copies are separate decks. The second one is written with the
nbias and vmid that the first one printed, and every input source carries
``ac 1``.

The referred noise of the converter rose above about 30 MHz, because
``inoise`` divides by the gain at each frequency and the converter's own
poles lower that gain. The frequency of the ring follows vcn, so the noise
at vcn is now referred to vint through the gain at 1 kHz, where Kvi holds.
