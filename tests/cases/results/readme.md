# demo

## Results

<!-- results: begin -->
old table
<!-- results: end -->

## Use
