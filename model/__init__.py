"""Real-number model of the delay-locked loop and the block measurements that feed it."""
