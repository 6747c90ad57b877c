Design failures
===============

Each entry gives the failure as it was seen, its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
