# test readme

<!-- results: written by make results, do not edit by hand -->
old table
<!-- end of results -->

after
