# Test datasheet

<!-- BEGIN run -->
<!-- END run -->

<!-- BEGIN conditions -->
<!-- END conditions -->

<!-- BEGIN specification -->
old table
<!-- END specification -->

<!-- BEGIN design -->
<!-- END design -->

<!-- BEGIN power -->
<!-- END power -->

<!-- BEGIN merit -->
<!-- END merit -->
