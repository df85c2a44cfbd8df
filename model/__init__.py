# tulip-drive behavioural model
