# Energy record

The record was cut short.
