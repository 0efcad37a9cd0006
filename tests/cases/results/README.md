# Case

## Results

<!-- results: begin -->
old table
<!-- results: end -->

## Using it
