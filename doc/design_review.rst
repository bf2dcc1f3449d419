.. ==========================================================================
.. design_review.rst: review findings, fixes and covering runs
.. ==========================================================================

Design review table
===================

Every finding of the design reviews of Saccade-Sigma: the review of the plan (R1-R12), the second
review of the plan (C1, C2) and the review of the first circuit (V1-V14). Each row gives the failing
case, its severity, the fix in the design (or the reason for none), and the run that covers it with its
result. Figures are schematic unless marked extracted; "signoff run" is
``signoff run signoff/saccade.toml``; corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap
high) and ff_hot (ff, 1.9 V, 85 C, res and cap low); rows with ``at temp`` run -40 and 85 C at each.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run that covers it, and its result
@ROWS@
