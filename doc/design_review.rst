Design review
=============

The plan of the converter was reviewed before any circuit existed, by reviewers who had
only the specification, the plan and the locked limits, and a second reading of the plan
added three cases later. Each finding below was worked by hand in the review; the last
two columns say what the design does about it now and which run shows it. A run that
has not been made says so. Figures come from the schematic unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix in the design
     - Run and result now
__ROWS__
