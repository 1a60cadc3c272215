"""Strike and write benches of the storage cells."""
