# Macro

## Results

<!-- BEGIN GENERATED results -->
<!-- END GENERATED results -->

## Ports
