name: broken
ports: {inputs: [a]
instances: []
