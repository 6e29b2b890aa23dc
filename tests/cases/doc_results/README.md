# demo

<!-- results begin: written by doc/write_results.py -->
old
<!-- results end -->

After.
