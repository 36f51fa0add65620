# Datasheet

## Electrical characteristics

<!-- BEGIN GENERATED electrical -->
old table
<!-- END GENERATED electrical -->

## Trim
