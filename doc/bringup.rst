C bring-up
==========

The bring-up code in ``sw/`` is C99 for the PHY's firmware. ``sw/gista.h`` holds the register
offsets and fields of ``doc/register_map.rst``, the error codes and the calls below.
``sw/gista_bringup.c`` builds with g++ as well as with a C compiler.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Function
   * - ``int gista_bringup(unsigned n)``
     - Enables the PLL for n × 250 MHz, waits for the sequencer to finish and returns an error code
   * - ``void gista_disable(void)``
     - Clears enable, which stops the DCO and holds the dividers

The platform supplies three calls, one APB transfer each and a wait counted in reference cycles:

.. code-block:: c

   void     gista_write(uint32_t offset, uint32_t value);
   uint32_t gista_read(uint32_t offset);
   void     gista_wait(uint32_t cycles);

Sequence
--------

1. Write CTRL with enable, the target n and a DCO wait of 16 reference cycles.
2. Write CTRL again with start. The sequencer enables the DCO, searches the band, trims the gains
   and the preset, releases the divider on a ref edge and runs the gears until lock.
3. Read STATUS every 8 reference cycles until done is set, for at most 1000 reads (32 µs). The
   controller itself sets done at the first lock, in READY, in FAILED and at its own time-out of
   750 reference cycles, so the limit of reads only guards against a controller that never answers.
4. Return the STATUS error field when it is set. A bring-up that ends in READY (a target that a
   band reaches but the divider can't run, n outside 16 to 24) returns ERR_RANGE. Otherwise the
   code returns 0 when STATUS shows lock.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Code
     - Value
     - Meaning
   * - ``GISTA_OK``
     - 0
     - Locked
   * - ``GISTA_ERR_RANGE``
     - 1
     - No band reaches the target, the target is above n = 26, or the divider can't run n
   * - ``GISTA_ERR_CAL``
     - 2
     - A count did not complete or hold, the fine span was under 8 counts, or the neighbour band
       lay on the wrong side
   * - ``GISTA_ERR_TIMEOUT``
     - 3
     - No lock within 750 reference cycles of the divider release, or no answer from the controller

n is passed to the controller as written, so the band search alone decides whether a band reaches
the target. Lock can be lost and regained after the call returns, which STATUS reports in locked
and the sticky lost.

On the model
------------

``model/harness.cpp`` implements the three platform calls on the Verilator build of
``gista_model``. A write or read posts one transfer through a DPI export and advances the
simulation until the APB master has finished it, and a wait advances it by the given number of ref
rises. The harness reads ``+n=`` (default 20), ``+hold=`` (reference cycles to run on after the
bring-up, then read STATUS again), ``+preset_error=`` and ``+preset_codes=`` (a preset error applied
at the divider release, see ``doc/model.rst``), and prints the return code, the final state and
error, the lock time from reset release, the highest frequency probed by the search, the codes and
the trim.
