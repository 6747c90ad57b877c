Design review
=============

The plan was reviewed before design work by reviewers who were given only the requirements and
the plan. Each row below is a case that broke the plan, with its severity, the fix that was made
and the test or run that covers it. Rows DR-1 to DR-10 come from the review of the first plan.
Rows R2-1 to R2-5 come from a second review, which worked cases by reading only. Rows C-1 onward
come from the review of the changed plan (the 11-bit counter, divide-by-2 counting, the band step
by band code, the restore of I on window entry and the held KI).

.. list-table::
   :header-rows: 1
   :widths: 8 42 10 22 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
