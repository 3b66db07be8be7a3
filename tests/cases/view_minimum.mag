magic
tech minimum
timestamp 1798223835
<< end >>
