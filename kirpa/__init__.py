"""KIRPA dual-rail precharged standard cells for SKY130."""
