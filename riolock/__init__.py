"""riolock: integer-N charge-pump PLL with a supply-regulated ring, on ASAP7."""
