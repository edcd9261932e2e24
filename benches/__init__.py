# Lane benches
