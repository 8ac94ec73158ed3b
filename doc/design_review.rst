Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan, and who
worked concrete cases through it by hand. A second reading of the plan later added three cases (S1 to S3). Each
finding below has the fix we carried into the design and the run that shows it closed. The figures in the last
column come from the sign-off run named in the README, on the schematic (no layout is extracted yet).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure now
R_TABLE
