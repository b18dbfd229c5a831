# wrdata tables misread or refused

## Cause

A trial RC deck written without `set wr_singlescale` gave the header `time v(a) time v(b) time i(vin)`, with one time column for each vector. A reader that only checked column counts would have accepted it and taken the wrong columns.

Later, XSPICE wrote an event instant twice in the wrdata output of the settling run, and the strict reader refused that table with "time is not strictly increasing".

## Fix

read_table rejects a repeated column name, and its message names the missing option. It keeps the later row of a repeated instant and still refuses time that goes backwards, and each case has a test.
